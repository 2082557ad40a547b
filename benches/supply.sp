Gondola-Bias supply current apart from the delivered tail current
* ----------------------------------------------------------------------------
* supply.sp : IP supply current, full-rate, from a powered-up transient
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param powered = 0
.param quarter   = 0

* supply and pins
* the bench load has its own supply, so vdd carries the IP alone
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd}
vrange rgs   0   pwl 0 {powered*vdd} 1u {vdd}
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
save i(vdd) i(vtail)
tran 10n 30u 0 50n
meas tran supply avg i(vdd)  from=25u to=30u
meas tran tail   avg i(vtail) from=25u to=30u
let overhead_ua = -1e6*supply
let tail_ua     = -1e6*tail

* the figure stands only if the tail reached its live point
alterparam powered = 1
reset
tran 10n 40u 0 50n
meas tran tail_live avg i(vtail) from=35u to=40u
let tail_live_ua = -1e6*tail_live
let tail_error_pct = 100*abs(tran1.tail_ua - tail_live_ua)/tail_live_ua
print tail_live_ua tail_error_pct
if tail_error_pct > 5
  echo "Error: the tail current did not reach its live operating point"
else
  print tran1.overhead_ua tran1.tail_ua
end
.endc
.end
