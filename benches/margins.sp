Gondola-Bias saturation margins of the core and tail
* ----------------------------------------------------------------------------
* margins.sp : Vds - Vdsat of core and tail devices, schematic only
* ----------------------------------------------------------------------------
* Probes devices inside bias_core, so it runs with --schematic and judges no
* row. PSP gives vsat = Vds - Vdsat in the device's own polarity.
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0

* supply and pins
vdd    vdd   0   pwl 0 0 1u {vdd}
vload  vl    0   pwl 0 0 1u {vdd}
ven    ens   0   pwl 0 0 1u {vdd}
vrange rgs   0   pwl 0 0 1u {full_rate*vdd}
vquarter qgs   0   pwl 0 0 1u {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.save i(vtail)
+ @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat] @n.xdut.xcore.xm2a.nsg13_lv_nmos[vsat] @n.xdut.xcore.xmc2.nsg13_lv_nmos[vsat]
+ @n.xdut.xcore.xp1.nsg13_lv_pmos[vsat] @n.xdut.xcore.xp2.nsg13_lv_pmos[vsat] @n.xdut.xcore.xpc1.nsg13_lv_pmos[vsat]
+ @n.xdut.xcore.xpc2.nsg13_lv_pmos[vsat] @n.xdut.xtail.xpr.nsg13_lv_pmos[vsat] @n.xdut.xtail.xprc.nsg13_lv_pmos[vsat]
+ @n.xdut.xtail.xnr.nsg13_lv_nmos[vsat] @n.xdut.xtail.xnt.nsg13_lv_nmos[vsat] @n.xdut.xtail.xntc.nsg13_lv_nmos[vsat]

.control

* full-rate
tran 10n 20u
meas tran core_m1 find @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat] at=19.9u
meas tran core_m2a find @n.xdut.xcore.xm2a.nsg13_lv_nmos[vsat] at=19.9u
meas tran core_mc2 find @n.xdut.xcore.xmc2.nsg13_lv_nmos[vsat] at=19.9u
meas tran core_p1 find @n.xdut.xcore.xp1.nsg13_lv_pmos[vsat] at=19.9u
meas tran core_p2 find @n.xdut.xcore.xp2.nsg13_lv_pmos[vsat] at=19.9u
meas tran core_pc1 find @n.xdut.xcore.xpc1.nsg13_lv_pmos[vsat] at=19.9u
meas tran core_pc2 find @n.xdut.xcore.xpc2.nsg13_lv_pmos[vsat] at=19.9u
meas tran tail_pr find @n.xdut.xtail.xpr.nsg13_lv_pmos[vsat] at=19.9u
meas tran tail_prc find @n.xdut.xtail.xprc.nsg13_lv_pmos[vsat] at=19.9u
meas tran tail_nr find @n.xdut.xtail.xnr.nsg13_lv_nmos[vsat] at=19.9u
meas tran tail_nt find @n.xdut.xtail.xnt.nsg13_lv_nmos[vsat] at=19.9u
meas tran tail_ntc find @n.xdut.xtail.xntc.nsg13_lv_nmos[vsat] at=19.9u
let margins = vector(12)
let margins[0] = core_m1
let margins[1] = core_m2a
let margins[2] = core_mc2
let margins[3] = core_p1
let margins[4] = core_p2
let margins[5] = core_pc1
let margins[6] = core_pc2
let margins[7] = tail_pr
let margins[8] = tail_prc
let margins[9] = tail_nr
let margins[10] = tail_nt
let margins[11] = tail_ntc
let margin_full_rate_mv = 1e3*vecmin(margins)
print core_m1 core_m2a core_mc2 core_p1 core_p2 core_pc1 core_pc2 tail_pr tail_prc tail_nr tail_nt tail_ntc
print margin_full_rate_mv

* low-power
alterparam full_rate = 0
reset
tran 10n 20u
meas tran core_m1 find @n.xdut.xcore.xm1.nsg13_lv_nmos[vsat] at=19.9u
meas tran core_m2a find @n.xdut.xcore.xm2a.nsg13_lv_nmos[vsat] at=19.9u
meas tran core_mc2 find @n.xdut.xcore.xmc2.nsg13_lv_nmos[vsat] at=19.9u
meas tran core_p1 find @n.xdut.xcore.xp1.nsg13_lv_pmos[vsat] at=19.9u
meas tran core_p2 find @n.xdut.xcore.xp2.nsg13_lv_pmos[vsat] at=19.9u
meas tran core_pc1 find @n.xdut.xcore.xpc1.nsg13_lv_pmos[vsat] at=19.9u
meas tran core_pc2 find @n.xdut.xcore.xpc2.nsg13_lv_pmos[vsat] at=19.9u
meas tran tail_pr find @n.xdut.xtail.xpr.nsg13_lv_pmos[vsat] at=19.9u
meas tran tail_prc find @n.xdut.xtail.xprc.nsg13_lv_pmos[vsat] at=19.9u
meas tran tail_nr find @n.xdut.xtail.xnr.nsg13_lv_nmos[vsat] at=19.9u
meas tran tail_nt find @n.xdut.xtail.xnt.nsg13_lv_nmos[vsat] at=19.9u
meas tran tail_ntc find @n.xdut.xtail.xntc.nsg13_lv_nmos[vsat] at=19.9u
let margins = vector(12)
let margins[0] = core_m1
let margins[1] = core_m2a
let margins[2] = core_mc2
let margins[3] = core_p1
let margins[4] = core_p2
let margins[5] = core_pc1
let margins[6] = core_pc2
let margins[7] = tail_pr
let margins[8] = tail_prc
let margins[9] = tail_nr
let margins[10] = tail_nt
let margins[11] = tail_ntc
let margin_low_power_mv = 1e3*vecmin(margins)
print core_m1 core_m2a core_mc2 core_p1 core_p2 core_pc1 core_pc2 tail_pr tail_prc tail_nr tail_nt tail_ntc
print margin_low_power_mv
.endc
.end
