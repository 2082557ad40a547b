Gondola-Bias tail current against supply, both ranges
* ----------------------------------------------------------------------------
* line.sp : tail current change over a slow 1.08 V to 1.32 V sweep
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1

* supply and pins
* ramp to the corner supply, settle, then sweep 1.08 V to 1.32 V in 40 us
vdd    vdd   0   pwl 0 0 1u {vdd} 20u {vdd} 22u 1.08 40u 1.08 80u 1.32 90u 1.32
vload  vl    0   pwl 0 0 1u {vdd} 20u {vdd} 22u 1.08 40u 1.08 80u 1.32 90u 1.32
ven    ens   0   pwl 0 0 1u {vdd}
vrange rgs   0   pwl 0 0 1u {full_rate*vdd}
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.control
save i(vtail)

* full-rate
tran 10n 90u
meas tran tail_max max i(vtail) from=35u to=90u
meas tran tail_min min i(vtail) from=35u to=90u
let change_full_rate_pct = 100*(tail_max-tail_min)/abs(tail_max)
print change_full_rate_pct

* low-power
alterparam full_rate = 0
reset
tran 10n 90u
meas tran tail_max max i(vtail) from=35u to=90u
meas tran tail_min min i(vtail) from=35u to=90u
let change_low_power_pct = 100*(tail_max-tail_min)/abs(tail_max)
let tail_change_pct = max(tran1.change_full_rate_pct, change_low_power_pct)
print change_low_power_pct tail_change_pct
.endc
.end
