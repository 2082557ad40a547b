* ----------------------------------------------------------------------------
* pair.sp : gm of the bench pair devices against tail current
* ----------------------------------------------------------------------------
* The load's own replica, fed by an ideal tail sink at balance. Each pair
* device is three units, so its gm is the sum of theirs.
vload  vl    0  {vdd}
vd     vd    0  0
itail  tl    0  300u
xload  vl 0 tl vd outp outn ip in cml_load

.save v(tl)
+ @n.xload.xpair.xm1a.nsg13_lv_nmos[gm] @n.xload.xpair.xm1b.nsg13_lv_nmos[gm] @n.xload.xpair.xm1c.nsg13_lv_nmos[gm]

.control
set wr_singlescale
set wr_vecnames
dc itail 4u 700u 2u
let device_gm = @n.xload.xpair.xm1a.nsg13_lv_nmos[gm] + @n.xload.xpair.xm1b.nsg13_lv_nmos[gm] + @n.xload.xpair.xm1c.nsg13_lv_nmos[gm]
wrdata pair_gm device_gm
.endc
