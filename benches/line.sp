Gondola-Bias tail current against supply, every range
* ----------------------------------------------------------------------------
* line.sp : tail current change over a slow 1.08 V to 1.32 V sweep
* ----------------------------------------------------------------------------
* the leaf cells that a configuration supplies are dropped from these includes
.include ../circuits/bias_core.spice
.include ../circuits/bias_startup.spice
.include ../circuits/bias_cascode.spice
.include ../circuits/bias_range.spice
.include ../circuits/bias_tail.spice
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0
.param powered   = 0

* supply and pins
* ramp to the corner supply, settle, then sweep 1.08 V to 1.32 V in 40 us
* en and range are logic levels of the same supply, so they follow the sweep
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd} 20u {vdd} 22u 1.08 40u 1.08 80u 1.32 90u 1.32
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd} 20u {vdd} 22u 1.08 40u 1.08 80u 1.32 90u 1.32
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd} 20u {vdd} 22u 1.08 40u 1.08 80u 1.32 90u 1.32
vrange rgs   0   pwl 0 {powered*full_rate*vdd} 1u {full_rate*vdd} 20u {full_rate*vdd}
+                    22u {full_rate*1.08} 40u {full_rate*1.08} 80u {full_rate*1.32} 90u {full_rate*1.32}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} 1u {quarter*vdd} 20u {quarter*vdd}
+                    22u {quarter*1.08} 40u {quarter*1.08} 80u {quarter*1.32} 90u {quarter*1.32}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* live reference, from a held start
.include live_hold.spice

.control
save i(vtail) v(vdd)

* full-rate sweep, then its live point at the corner supply
tran 10n 90u 0 100n
wrdata line_full_rate.txt v(vdd) i(vtail)
meas tran tail_start avg i(vtail) from=15u to=20u
meas tran tail_max max i(vtail) from=35u to=90u
meas tran tail_min min i(vtail) from=35u to=90u
let change_full_rate_pct = 100*(tail_max-tail_min)/abs(tail_max)
alterparam powered = 1
reset
tran 10n 20u 0 50n
meas tran tail_live avg i(vtail) from=15u to=20u
let live_full_rate_pct = 100*abs(tran1.tail_start-tail_live)/abs(tail_live)

* low-power sweep, then its live point
alterparam full_rate = 0
alterparam powered   = 0
reset
tran 10n 90u 0 100n
wrdata line_low_power.txt v(vdd) i(vtail)
meas tran tail_start avg i(vtail) from=15u to=20u
meas tran tail_max max i(vtail) from=35u to=90u
meas tran tail_min min i(vtail) from=35u to=90u
let change_low_power_pct = 100*(tail_max-tail_min)/abs(tail_max)
alterparam powered = 1
reset
tran 10n 20u 0 50n
meas tran tail_live avg i(vtail) from=15u to=20u
let live_low_power_pct = 100*abs(tran3.tail_start-tail_live)/abs(tail_live)

* quarter-rate sweep, then its live point
alterparam quarter = 1
alterparam powered = 0
reset
tran 10n 90u 0 100n
wrdata line_quarter_rate.txt v(vdd) i(vtail)
meas tran tail_start avg i(vtail) from=15u to=20u
meas tran tail_max max i(vtail) from=35u to=90u
meas tran tail_min min i(vtail) from=35u to=90u
let change_quarter_rate_pct = 100*(tail_max-tail_min)/abs(tail_max)
alterparam powered = 1
reset
tran 10n 20u 0 50n
meas tran tail_live avg i(vtail) from=15u to=20u
let live_quarter_rate_pct = 100*abs(tran5.tail_start-tail_live)/abs(tail_live)

let live_full_rate_pct      = tran2.live_full_rate_pct
let live_low_power_pct      = tran4.live_low_power_pct
let change_full_rate_pct    = tran1.change_full_rate_pct
let change_low_power_pct    = tran3.change_low_power_pct
let change_quarter_rate_pct = tran5.change_quarter_rate_pct
print live_full_rate_pct live_low_power_pct live_quarter_rate_pct
if max(max(live_full_rate_pct, live_low_power_pct), live_quarter_rate_pct) > 5
  echo "Error: the tail current before the sweep is not at its live operating point"
else
  * the specification's row takes the worse of its two ranges
  let tail_change_pct         = max(change_full_rate_pct, change_low_power_pct)
  let tail_change_quarter_pct = change_quarter_rate_pct
  print change_full_rate_pct change_low_power_pct change_quarter_rate_pct tail_change_pct tail_change_quarter_pct
end
.endc
.end
