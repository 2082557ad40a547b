Gondola-Bias range changes while running
* ----------------------------------------------------------------------------
* range_change.sp : every change between the three ranges without a restart
* ----------------------------------------------------------------------------
* the leaf cells that a configuration supplies are dropped from these includes
.include ../circuits/bias_core.spice
.include ../circuits/bias_startup.spice
.include ../circuits/bias_cascode.spice
.include ../circuits/bias_range.spice
.include ../circuits/bias_tail.spice
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param powered  = 0
.param range0   = 1
.param quarter0 = 0
.param held     = 0
.param quarter  = 0

* supply and pins
* One pin moves at a time, 1 ns edges through 1 kOhm, every 30 us after the
* first 20 us. (range, quarter) runs (1,0) full-rate, (0,0) low-power, (0,1)
* quarter-rate, (1,1) full-rate, (0,1), (0,0), (1,0), so the six changes are
* F-L, L-Q, Q-F, F-Q, Q-L and L-F. held = 1 holds the pins at range0 and
* quarter0 for the live points.
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd}
vrange rgs   0   pwl 0 {powered*range0*vdd} 1u {range0*vdd}
+                    20u  {range0*vdd} 20.001u  {held*range0*vdd}
+                    80u  {held*range0*vdd} 80.001u  {(1-held+held*range0)*vdd}
+                    110u {(1-held+held*range0)*vdd} 110.001u {held*range0*vdd}
+                    170u {held*range0*vdd} 170.001u {(1-held+held*range0)*vdd}
vquarter qgs 0   pwl 0 {powered*quarter0*vdd} 1u {quarter0*vdd}
+                    50u  {quarter0*vdd} 50.001u  {(1-held+held*quarter0)*vdd}
+                    140u {(1-held+held*quarter0)*vdd} 140.001u {held*quarter0*vdd}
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
save i(vtail)
tran 10n 200u 0 50n
let tail = -i(vtail)

* each state's final value, its last 5 us
meas tran f1_final avg tail from=15u  to=20u
meas tran l1_final avg tail from=45u  to=50u
meas tran q1_final avg tail from=75u  to=80u
meas tran f2_final avg tail from=105u to=110u
meas tran q2_final avg tail from=135u to=140u
meas tran l2_final avg tail from=165u to=170u
meas tran f3_final avg tail from=195u to=200u

* the largest departure from it, from 5 us after the change to the next one
meas tran a_max max tail from=25u  to=50u
meas tran a_min min tail from=25u  to=50u
meas tran b_max max tail from=55u  to=80u
meas tran b_min min tail from=55u  to=80u
meas tran c_max max tail from=85u  to=110u
meas tran c_min min tail from=85u  to=110u
meas tran d_max max tail from=115u to=140u
meas tran d_min min tail from=115u to=140u
meas tran e_max max tail from=145u to=170u
meas tran e_min min tail from=145u to=170u
meas tran g_max max tail from=175u to=200u
meas tran g_min min tail from=175u to=200u
let full_to_low_pct    = 100*max(a_max-l1_final, l1_final-a_min)/l1_final
let low_to_quarter_pct = 100*max(b_max-q1_final, q1_final-b_min)/q1_final
let quarter_to_full_pct = 100*max(c_max-f2_final, f2_final-c_min)/f2_final
let full_to_quarter_pct = 100*max(d_max-q2_final, q2_final-d_min)/q2_final
let quarter_to_low_pct = 100*max(e_max-l2_final, l2_final-e_min)/l2_final
let low_to_full_pct    = 100*max(g_max-f3_final, f3_final-g_min)/f3_final

* live points of the three ranges, with the pins held
alterparam powered = 1
alterparam held    = 1
reset
tran 10n 20u 0 50n
meas tran full_live avg i(vtail) from=15u to=20u
alterparam range0 = 0
reset
tran 10n 20u 0 50n
meas tran low_live avg i(vtail) from=15u to=20u
alterparam quarter0 = 1
reset
tran 10n 20u 0 50n
meas tran quarter_live avg i(vtail) from=15u to=20u
let full_live    = -tran2.full_live
let low_live     = -tran3.low_live
let quarter_live = -quarter_live
let live_full_rate_pct    = 100*max(abs(tran1.f1_final-full_live), max(abs(tran1.f2_final-full_live), abs(tran1.f3_final-full_live)))/full_live
let live_low_power_pct    = 100*max(abs(tran1.l1_final-low_live), abs(tran1.l2_final-low_live))/low_live
let live_quarter_rate_pct = 100*max(abs(tran1.q1_final-quarter_live), abs(tran1.q2_final-quarter_live))/quarter_live
print live_full_rate_pct live_low_power_pct live_quarter_rate_pct
if max(live_full_rate_pct, max(live_low_power_pct, live_quarter_rate_pct)) > 5
  echo "Error: the tail current is not at its live operating point in every range"
else
  let full_to_low_pct     = tran1.full_to_low_pct
  let low_to_quarter_pct  = tran1.low_to_quarter_pct
  let quarter_to_full_pct = tran1.quarter_to_full_pct
  let full_to_quarter_pct = tran1.full_to_quarter_pct
  let quarter_to_low_pct  = tran1.quarter_to_low_pct
  let low_to_full_pct     = tran1.low_to_full_pct
  let range_change_pct = max(max(max(full_to_low_pct, low_to_quarter_pct), max(quarter_to_full_pct, full_to_quarter_pct)), max(quarter_to_low_pct, low_to_full_pct))
  print full_to_low_pct low_to_quarter_pct quarter_to_full_pct full_to_quarter_pct quarter_to_low_pct low_to_full_pct range_change_pct
end
.endc
.end
