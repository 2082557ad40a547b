Gondola-Bias start from the dead state with vcascp at the supply
* ----------------------------------------------------------------------------
* startup_dead.sp : kick out of zero current with both mirror gates at vdd
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1

* supply and pins at their final values from the first instant
vdd    vdd   0   {vdd}
vload  vl    0   {vdd}
ven    ens   0   {vdd}
vrange rgs   0   {full_rate*vdd}
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* hints toward the live point, which the DC solver misses at some corners
.nodeset v(xdut.pg)={vdd-0.55} v(xdut.vcascp)={vdd-0.8} v(xdut.ng)=0.3 v(vtail)=0.27 v(vcascn)=0.55

* dead state: no mirror current, vcascp parked at vdd
.ic v(xdut.pg)={vdd} v(xdut.vcascp)={vdd} v(xdut.ng)=0 v(vtail)=0 v(vcascn)=0

.control
save i(vtail)
op
let tail_live = i(vtail)
tran 10n 15u uic
meas tran tail_max max i(vtail) from=5u to=15u
meas tran tail_min min i(vtail) from=5u to=15u
let dead_start_pct = 100*max(abs(tail_max-op1.tail_live), abs(op1.tail_live-tail_min))/abs(op1.tail_live)
print dead_start_pct
.endc
.end
