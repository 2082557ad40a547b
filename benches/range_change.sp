Gondola-Bias range change while running
* ----------------------------------------------------------------------------
* range_change.sp : full-rate to low-power and back without a restart
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param powered = 0
.param first   = 1
.param second  = 0

* supply and pins
* range moves from first to second at 20 us and back at 45 us, 1 ns edges through 1 kOhm
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd}
vrange rgs   0   pwl 0 {powered*first*vdd} 1u {first*vdd} 20u {first*vdd} 20.001u {second*vdd}
+                    45u {second*vdd} 45.001u {first*vdd}
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* live reference, from a held start
.include live_hold.spice

.control
save i(vtail)
tran 10n 70u
meas tran full_before avg i(vtail) from=15u to=20u
meas tran low_final   avg i(vtail) from=40u to=45u
meas tran low_max     max i(vtail) from=25u to=45u
meas tran low_min     min i(vtail) from=25u to=45u
meas tran full_max    max i(vtail) from=50u to=70u
meas tran full_min    min i(vtail) from=50u to=70u
let to_low  = 100*max(abs(low_max-low_final), abs(low_final-low_min))/abs(low_final)
let to_full = 100*max(abs(full_max-full_before), abs(full_before-full_min))/abs(full_before)

* live points of both ranges, with the range held
alterparam powered = 1
alterparam second  = 1
reset
tran 10n 20u
meas tran full_live avg i(vtail) from=15u to=20u
alterparam first  = 0
alterparam second = 0
reset
tran 10n 20u
meas tran low_live avg i(vtail) from=15u to=20u
let live_full_rate_pct = 100*abs(tran1.full_before - tran2.full_live)/abs(tran2.full_live)
let live_low_power_pct = 100*abs(tran1.low_final - low_live)/abs(low_live)
print live_full_rate_pct live_low_power_pct
if max(live_full_rate_pct, live_low_power_pct) > 5
  echo "Error: the tail current is not at its live operating point in both ranges"
else
  let to_low_pct       = tran1.to_low
  let to_full_pct      = tran1.to_full
  let range_change_pct = max(to_low_pct, to_full_pct)
  print to_low_pct to_full_pct range_change_pct
end
.endc
.end
