Gondola-Bias start from the dead state with vcascp at the supply
* ----------------------------------------------------------------------------
* startup_dead.sp : kick out of zero current with both mirror gates at vdd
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
.param powered   = 1

* supply and pins at their final values from the first instant
vdd    vdd   0   {vdd}
vload  vl    0   {vdd}
ven    ens   0   {vdd}
vrange rgs   0   {full_rate*vdd}
vquarter qgs   0   {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* start state
* powered = 0 parks both mirror gates at vdd with no current.
* powered = 1 holds the main nodes near the live point for the initial
* solution, as benches/live_hold.spice does, to give the live reference.
.include live_point.spice
.ic v(xdut.pg)={vdd-powered*live_pg_drop} v(xdut.vcascp)={vdd-powered*live_vcascp_drop}
+ v(xdut.ng)={powered*live_ng} v(vtail)={powered*live_vtail} v(vcascn)={powered*live_vcascn}

.control
save i(vtail)
tran 10n 20u 0 50n
meas tran tail_live avg i(vtail) from=15u to=20u

alterparam powered = 0
reset
save i(vtail)
tran 10n 15u 0 50n
meas tran tail_max max i(vtail) from=5u to=15u
meas tran tail_min min i(vtail) from=5u to=15u
let tail_live      = tran1.tail_live
let dead_start_pct = 100*max(abs(tail_max-tail_live), abs(tail_live-tail_min))/abs(tail_live)
print dead_start_pct
.endc
.end
