* ----------------------------------------------------------------------------
* reference.sp : replica gm of the whole circuit, one range
* ----------------------------------------------------------------------------
.param full_rate = 1
.param quarter   = 0
.param powered   = 1

* supply and pins at their final values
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

* held start toward the live point
.include ../live_hold.spice

.save i(vtail) v(tl)
+ @n.xload.xpair.xm1a.nsg13_lv_nmos[gm] @n.xload.xpair.xm1b.nsg13_lv_nmos[gm] @n.xload.xpair.xm1c.nsg13_lv_nmos[gm]
+ @n.xload.xpair.xm2a.nsg13_lv_nmos[gm] @n.xload.xpair.xm2b.nsg13_lv_nmos[gm] @n.xload.xpair.xm2c.nsg13_lv_nmos[gm]

.control
* the step grows to 50 ns once the held start has settled
tran 5n 20u 0 50n
.include ../pair_gm.control
meas tran tail_current find i(vtail) at=19.9u
meas tran tail_early find i(vtail) at=18u
let settled_pct = 100*abs(tail_current-tail_early)/abs(tail_current)
print device_gm_ms tail_current settled_pct
.endc
