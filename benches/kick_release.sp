Gondola-Bias start-up kick release against the sense current
* ----------------------------------------------------------------------------
* kick_release.sp : mirror share at which the kick lets go, by the pins
* ----------------------------------------------------------------------------
* The whole circuit gives its live pg, ng and vcascp in the chosen range.
* Copies of bias_core and bias_startup are then driven at those nodes while
* pg rises: the core copy's mirror runs into ng at 0 V, so its ng pin carries
* the mirror current, and the start-up copy's vcascp pin carries the kick's
* pull-down. The kick has let go once that pull-down is below 1% of the
* mirror current. release_share is the mirror current there over the live
* one, so below 0.5 the kick releases below half of the live sense, since
* the sense is a copy of the mirror.
* the leaf cells that a configuration supplies are dropped from these includes
.include ../circuits/bias_core.spice
.include ../circuits/bias_startup.spice
.include ../circuits/bias_cascode.spice
.include ../circuits/bias_range.spice
.include ../circuits/bias_tail.spice
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 0
.param quarter   = 1
.param powered   = 1

* supply and pins
* The whole circuit has a supply of its own, turned off for the pg sweeps,
* so that each point of a sweep solves the copies alone.
vdd    vdd   0   {vdd}
vddut  vddut 0   {vdd}
vload  vl    0   {vdd}
ven    ens   0   {vdd}
vrange rgs   0   {full_rate*vdd}
vquarter qgs   0   {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vddut 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* live reference, from a held start
.include live_hold.spice

* block copies, driven at the live nodes
vpgc   pgc   0   {vdd}
vngc   ngc   0   0
vcpc   vcpc  0   0
vngs   ngs   0   0
vref   vrefc 0   0.3
xcc    vdd 0 en pgc ngc vcpc 0 rmc rlc vdd bias_core
xsc    vdd 0 en enbc range quarter pgc ngs vcpc vrefc bypc bias_startup

.control
save i(vngc) i(vcpc) v(xdut.pg) v(xdut.ng) v(xdut.vcascp) v(vdd)
tran 10n 20u 0 50n
meas tran pg_live     find v(xdut.pg)     at=19.9u
meas tran ng_live     find v(xdut.ng)     at=19.9u
meas tran vcascp_live find v(xdut.vcascp) at=19.9u
meas tran vdd_level   find v(vdd)         at=19.9u
alter vngs   dc=$&ng_live
alter vcpc   dc=$&vcascp_live
alter vddut  dc=0

* pg sweep
* The crossing is found on 10 mV points up to 0.1 V below the supply, where
* the mirror still conducts in every range, and then read on 0.5 mV points
* over the whole 10 mV step that holds it, since the kick can switch over
* less than a millivolt anywhere in that step. Both currents are near
* exponential in pg, so their logarithms are read between points.
let pg_end = vdd_level - 0.1
dc vpgc $&pg_live $&pg_end 10m
let mirror          = i(vngc)
let kick            = abs(i(vcpc))
let mirror_live     = mirror[0]
let kick_live_share = kick[0]/mirror_live
let share_log       = ln(kick/mirror)
let let_go_log      = ln(0.01)
print mirror_live kick_live_share
if kick_live_share ge 0.01
  echo "Error: the kick has not let go at the live point"
else
  meas dc pg_coarse when share_log=let_go_log rise=1
  let fine_start = tran1.pg_live + 10m*floor((pg_coarse - tran1.pg_live)/10m)
  let fine_end   = fine_start + 10m
  dc vpgc $&fine_start $&fine_end 0.5m
  let share_log  = ln(abs(i(vcpc))/i(vngc))
  let mirror_log = ln(i(vngc))
  meas dc pg_release when share_log=dc1.let_go_log rise=1
  meas dc mirror_release_log find mirror_log when share_log=dc1.let_go_log rise=1
  let release_share = exp(mirror_release_log)/dc1.mirror_live
  print pg_release release_share
end
.endc
.end
