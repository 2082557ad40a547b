Gondola-Bias enable toggle while running
* ----------------------------------------------------------------------------
* enable.sp : en low for 20 us, then the same start-up path again
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1

* supply and pins
* en falls at 20 us and rises at 40 us, 1 ns edges through 1 kOhm
vdd    vdd   0   pwl 0 0 1u {vdd}
vload  vl    0   pwl 0 0 1u {vdd}
ven    ens   0   pwl 0 0 1u {vdd} 20u {vdd} 20.001u 0 40u 0 40.001u {vdd}
vrange rgs   0   pwl 0 0 1u {full_rate*vdd}
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.control
save i(vtail) i(vdd)
tran 10n 60u
meas tran tail_before avg i(vtail) from=15u to=20u
meas tran tail_off    avg i(vtail) from=35u to=40u
meas tran supply_off  avg i(vdd)   from=35u to=40u
meas tran tail_max    max i(vtail) from=45u to=60u
meas tran tail_min    min i(vtail) from=45u to=60u
let disabled_tail_ua   = -1e6*tail_off
let disabled_supply_ua = -1e6*supply_off
let en_toggle_pct = 100*max(abs(tail_max-tail_before), abs(tail_before-tail_min))/abs(tail_before)
print disabled_tail_ua disabled_supply_ua en_toggle_pct
.endc
.end
