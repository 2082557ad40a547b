Gondola-Bias enable toggle while running
* ----------------------------------------------------------------------------
* enable.sp : en low for 20 us, then the same start-up path again
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0
.param powered   = 0

* supply and pins
* en falls at 20 us and rises at 40 us, 1 ns edges through 1 kOhm
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd} 20u {vdd} 20.001u 0 40u 0 40.001u {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} 1u {full_rate*vdd}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} 1u {quarter*vdd}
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
save i(vtail) i(vdd)
tran 10n 60u 0 50n
meas tran tail_before avg i(vtail) from=15u to=20u
meas tran tail_off    avg i(vtail) from=35u to=40u
meas tran supply_off  avg i(vdd)   from=35u to=40u
meas tran tail_max    max i(vtail) from=45u to=60u
meas tran tail_min    min i(vtail) from=45u to=60u
let disabled_tail_ua   = -1e6*tail_off
let disabled_supply_ua = -1e6*supply_off
let toggle_pct = 100*max(abs(tail_max-tail_before), abs(tail_before-tail_min))/abs(tail_before)

* live point before en falls
alterparam powered = 1
reset
tran 10n 20u 0 50n
meas tran tail_live avg i(vtail) from=15u to=20u
let live_error_pct = 100*abs(tran1.tail_before - tail_live)/abs(tail_live)
let disabled_tail_ua   = tran1.disabled_tail_ua
let disabled_supply_ua = tran1.disabled_supply_ua
print live_error_pct disabled_tail_ua disabled_supply_ua
if live_error_pct > 5
  echo "Error: the tail current before en falls is not at its live operating point"
else
  let en_toggle_pct = tran1.toggle_pct
  print en_toggle_pct
end
.endc
.end
