Gondola-Bias start-up branch currents after a supply ramp
* ----------------------------------------------------------------------------
* startup_branch.sp : start-up supply and kick currents once running
* ----------------------------------------------------------------------------
* the leaf cells that a configuration supplies are dropped from these includes
.include ../circuits/bias_core.spice
.include ../circuits/bias_startup.spice
.include ../circuits/bias_cascode.spice
.include ../circuits/bias_range.spice
.include ../circuits/bias_tail.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0
.param ramp      = 1u
.param t_cross   = {ramp*min(1.08/vdd, 1)}
.param t_stop    = {ramp + 25u}
.param t_step    = {max(10n, ramp/1e5)}
.param t_max     = {max(20n, ramp/10000)}
.param powered   = 0

* the maximum step follows the ramp, as in startup.sp

* supply and pins
vdd    vdd   0   pwl 0 {powered*vdd} {ramp} {vdd}
vload  vl    0   pwl 0 {powered*vdd} {ramp} {vdd}
ven    ens   0   pwl 0 {powered*vdd} {ramp} {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} {ramp} {full_rate*vdd}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} {ramp} {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

* core and start-up with their next stages
* the start-up's supply and kick pins go through their own ammeters,
* because the drawn cell's devices are renumbered in its extracted netlist
xcore    vdd vss en pg ng vcascp vcascc rmid rlow src      bias_core
vstartup vdd    vdd_startup    0
vpg      pg     pg_startup     0
vng      ng     ng_startup     0
vvcascp  vcascp vcascp_startup 0
xstartup vdd_startup vss en en_b range quarter pg_startup ng_startup vcascp_startup vref bypass
+        bias_startup
xcascode vdd vss en_b pg ng vcascp vcascn vcascc           bias_cascode
xrange   vdd vss range quarter rmid rlow                 bias_range
xtail    vdd vss en_b bypass pg vcascp vcascn tail vtail vref bias_tail
vss      vss 0 0
vtail    tail tl 0
xload    vl 0 tl vd outp outn ip in cml_load

* top-level wire loads
cw_pg     pg     vss 30f
cw_ng     ng     vss 30f
cw_vcascp vcascp vss 30f
cw_vcascn vcascn vss 20f
cw_vcascc vcascc vss 10f
cw_rmid   rmid   vss 10f
cw_rlow   rlow   vss 10f
cw_bypass bypass vss 10f
cw_vref   vref   vss 10f
cw_en_b   en_b   vss 15f
cw_en     en      vss 15f
cw_range  range   vss 15f
cw_quarter quarter vss 15f

* held start toward the live point, as benches/live_hold.spice on the top level
.include live_point.spice
.ic v(pg)={powered*(vdd-live_pg_drop)} v(vcascp)={powered*(vdd-live_vcascp_drop)}
+ v(ng)={powered*live_ng} v(vtail)={powered*live_vtail} v(vcascn)={powered*live_vcascn}

* time-step grid of the 1 us ramps, and 20 ns after it, as in startup.sp
.include ramp_grid.spice

.tran {t_step} {t_stop} 0 {t_max}
vfrom  t_from 0  {t_cross+5u}
vmark  mark   0  pwl 0 0 {t_cross+5u} 0 {t_cross+5u+1n} 1

.control
save i(vstartup) i(vpg) i(vng) i(vvcascp) i(vtail) v(t_from)
run
let t_last  = time[length(time)-1]
let t_first = t_last - 5u
meas tran tail_end avg i(vtail) from=$&t_first to=$&t_last
let window   = time ge v(t_from)[0]
let supply   = vecmax(abs(i(vstartup))*window)
let kick_pg  = vecmax(abs(i(vpg))*window)
let kick_ng  = vecmax(abs(i(vng))*window)
let kick_cas = vecmax(abs(i(vvcascp))*window)
let startup_supply_ua = 1e6*supply
let kick_pg_ua        = 1e6*kick_pg
let kick_ng_ua        = 1e6*kick_ng
let kick_vcascp_ua    = 1e6*kick_cas
let branch_ua = 1e6*max(max(supply, kick_pg), max(kick_ng, kick_cas))
print startup_supply_ua kick_pg_ua kick_ng_ua kick_vcascp_ua

* live point at the final supply, from a held start
alterparam powered = 1
reset
save i(vtail)
tran 10n 20u 0 50n
meas tran tail_live avg i(vtail) from=15u to=20u
let live_error_pct = 100*abs(tran1.tail_end - tail_live)/abs(tail_live)
print live_error_pct
if live_error_pct > 5
  echo "Error: the tail current after the ramp is not at its live operating point"
else
  let startup_current_ua = tran1.branch_ua
  print startup_current_ua
end
.endc
.end
