Gondola-Bias range change while running
* ----------------------------------------------------------------------------
* range_change.sp : full-rate to low-power and back without a restart
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

* supply and pins
* range falls at 20 us and rises at 45 us, 1 ns edges through 1 kOhm
vdd    vdd   0   pwl 0 0 1u {vdd}
vload  vl    0   pwl 0 0 1u {vdd}
ven    ens   0   pwl 0 0 1u {vdd}
vrange rgs   0   pwl 0 0 1u {vdd} 20u {vdd} 20.001u 0 45u 0 45.001u {vdd}
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.control
save i(vtail)
tran 10n 70u
meas tran full_before avg i(vtail) from=15u to=20u
meas tran low_final   avg i(vtail) from=40u to=45u
meas tran low_max     max i(vtail) from=25u to=45u
meas tran low_min     min i(vtail) from=25u to=45u
meas tran full_max    max i(vtail) from=50u to=70u
meas tran full_min    min i(vtail) from=50u to=70u
let to_low_pct  = 100*max(abs(low_max-low_final), abs(low_final-low_min))/abs(low_final)
let to_full_pct = 100*max(abs(full_max-full_before), abs(full_before-full_min))/abs(full_before)
let range_change_pct = max(to_low_pct, to_full_pct)
print to_low_pct to_full_pct range_change_pct
.endc
.end
