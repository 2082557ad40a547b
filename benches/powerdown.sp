Gondola-Bias supply and tail current with en low
* ----------------------------------------------------------------------------
* powerdown.sp : IP supply and tail leakage when disabled
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0

* supply and pins
* en stays low through the ramp, and the bench load has its own supply
vdd    vdd   0   pwl 0 0 1u {vdd}
vload  vl    0   pwl 0 0 1u {vdd}
ven    ens   0   0
vrange rgs   0   pwl 0 0 1u {full_rate*vdd}
vquarter qgs   0   pwl 0 0 1u {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.control
save i(vdd) i(vtail)
tran 10n 30u
meas tran supply avg i(vdd)   from=25u to=30u
meas tran tail   avg i(vtail) from=25u to=30u
let powerdown_supply_na = -1e9*supply
let powerdown_tail_na   = -1e9*tail
print powerdown_supply_na powerdown_tail_na
.endc
.end
