Gondola-Bias replica gm and gain, full-rate then low-power
* ----------------------------------------------------------------------------
* gm.sp : replica gm, range ratio and gain from a powered-up transient
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param delta     = 2m

* supply and pins
* every source ramps from 0 V in 1 us, and en and range come through 1 kOhm
vdd    vdd   0   pwl 0 0 1u {vdd}
vload  vl    0   pwl 0 0 1u {vdd}
ven    ens   0   pwl 0 0 1u {vdd}
vrange rgs   0   pwl 0 0 1u {full_rate*vdd}
ren    ens   en    1k
rrange rgs   range 1k

* differential input steps
* +delta then -delta around zero, 1 ns edges
vd     vd    0   pwl 0 0 20u 0 20.001u {delta} 22u {delta} 22.001u {-delta} 24u {-delta} 24.001u 0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
xload  vl 0 tail vd outp outn ip in cml_load

.control
save v(ip) v(in) v(outp) v(outn) v(vd)
+ @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xm2a.nsg13_lv_nmos[vsat] @n.xdut.xcore.xmc2.nsg13_lv_nmos[vsat] @n.xdut.xcore.xp1.nsg13_lv_pmos[vsat] @n.xdut.xcore.xp2.nsg13_lv_pmos[vsat] @n.xdut.xcore.xpc1.nsg13_lv_pmos[vsat] @n.xdut.xcore.xpc2.nsg13_lv_pmos[vsat] @n.xdut.xtail.xpr.nsg13_lv_pmos[vsat] @n.xdut.xtail.xprc.nsg13_lv_pmos[vsat] @n.xdut.xtail.xnr.nsg13_lv_nmos[vsat] @n.xdut.xtail.xnt.nsg13_lv_nmos[vsat] @n.xdut.xtail.xntc.nsg13_lv_nmos[vsat]

* full-rate
tran 5n 24u
meas tran ip_pos avg v(ip)       from=21u to=22u
meas tran in_pos avg v(in)       from=21u to=22u
meas tran ip_neg avg v(ip)       from=23u to=24u
meas tran in_neg avg v(in)       from=23u to=24u
meas tran vd_pos avg v(vd)       from=21u to=22u
meas tran vd_neg avg v(vd)       from=23u to=24u
meas tran op_pos avg v(outp)     from=21u to=22u
meas tran on_pos avg v(outn)     from=21u to=22u
meas tran op_neg avg v(outp)     from=23u to=24u
meas tran on_neg avg v(outn)     from=23u to=24u
let gm_full_rate_ms = 1e3*((ip_pos-in_pos)-(ip_neg-in_neg))/(vd_pos-vd_neg)
let gain_full_rate  = -((op_pos-on_pos)-(op_neg-on_neg))/(vd_pos-vd_neg)
let gain_typ        = 1.58
let gain_rel        = gain_full_rate/gain_typ
print gm_full_rate_ms gain_full_rate gain_rel

* saturation margins, full-rate
* PSP gives vsat = Vds - Vdsat in the device's own polarity
meas tran mg_core_m1 find @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat] at=22u
meas tran mg_core_m2a find @n.xdut.xcore.xm2a.nsg13_lv_nmos[vsat] at=22u
meas tran mg_core_mc2 find @n.xdut.xcore.xmc2.nsg13_lv_nmos[vsat] at=22u
meas tran mg_core_p1 find @n.xdut.xcore.xp1.nsg13_lv_pmos[vsat] at=22u
meas tran mg_core_p2 find @n.xdut.xcore.xp2.nsg13_lv_pmos[vsat] at=22u
meas tran mg_core_pc1 find @n.xdut.xcore.xpc1.nsg13_lv_pmos[vsat] at=22u
meas tran mg_core_pc2 find @n.xdut.xcore.xpc2.nsg13_lv_pmos[vsat] at=22u
meas tran mg_tail_pr find @n.xdut.xtail.xpr.nsg13_lv_pmos[vsat] at=22u
meas tran mg_tail_prc find @n.xdut.xtail.xprc.nsg13_lv_pmos[vsat] at=22u
meas tran mg_tail_nr find @n.xdut.xtail.xnr.nsg13_lv_nmos[vsat] at=22u
meas tran mg_tail_nt find @n.xdut.xtail.xnt.nsg13_lv_nmos[vsat] at=22u
meas tran mg_tail_ntc find @n.xdut.xtail.xntc.nsg13_lv_nmos[vsat] at=22u
let margins = vector(12)
let margins[0] = mg_core_m1
let margins[1] = mg_core_m2a
let margins[2] = mg_core_mc2
let margins[3] = mg_core_p1
let margins[4] = mg_core_p2
let margins[5] = mg_core_pc1
let margins[6] = mg_core_pc2
let margins[7] = mg_tail_pr
let margins[8] = mg_tail_prc
let margins[9] = mg_tail_nr
let margins[10] = mg_tail_nt
let margins[11] = mg_tail_ntc
let margin_full_rate_mv = 1e3*vecmin(margins)
print margin_full_rate_mv

* low-power
alterparam full_rate = 0
reset
tran 5n 24u
meas tran ip_pos avg v(ip)       from=21u to=22u
meas tran in_pos avg v(in)       from=21u to=22u
meas tran ip_neg avg v(ip)       from=23u to=24u
meas tran in_neg avg v(in)       from=23u to=24u
meas tran vd_pos avg v(vd)       from=21u to=22u
meas tran vd_neg avg v(vd)       from=23u to=24u
let gm_low_power_ms = 1e3*((ip_pos-in_pos)-(ip_neg-in_neg))/(vd_pos-vd_neg)
let gm_ratio        = tran1.gm_full_rate_ms/gm_low_power_ms
print gm_low_power_ms gm_ratio
.endc
.end
