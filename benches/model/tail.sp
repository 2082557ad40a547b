* ----------------------------------------------------------------------------
* tail.sp : delivered tail against core current, and the gate filter
* ----------------------------------------------------------------------------
* pg and ng come from a copy of the core whose wide branch is off, so its pg
* diode carries iref through the core's own mirror device and cascode, and
* xp1 feeds the unit device at ng. vcascc alone does not turn the wide branch
* off, because xmc2 at zero gate-source voltage leaks about a tenth of a
* low-power current at 105 C, so the K units' source is also raised to vdd.
* The tail feeds the bench pair at balance, so the sink sees the pair's own
* source voltage at every current.
vdd    vdd   0   {vdd}
vload  vl    0   {vdd}
vd     vd    0   0
ven    en    0   {vdd}
ven_b  en_b  0   0
vbyp   bypass 0  0
iref   pg    rs  54u
vsense rs    0   0
xcore    vdd 0 en pg ng vcascp 0 vdd vdd bias_core
xcascode vdd 0 en_b pg ng vcascp vcascn vcascc bias_cascode
xtail    vdd 0 en_b bypass pg vcascp vcascn tail vtail bias_tail
vtailpin tail tl 0
xload    vl 0 tl vd outp outn ip in cml_load

* filter resistor alone, and a test current into the filtered gate line
vfilter  rf    0  0.1
xfilter  rf    0  0 rppd w=0.5u l=76u
iprobe   0     vtail dc 0 ac 1

.save i(vtailpin) i(vfilter) v(vtail) v(pg)
+ @n.xtail.xnt.nsg13_lv_nmos[gm] @n.xtail.xnr.nsg13_lv_nmos[gm] @n.xtail.xpr.nsg13_lv_pmos[gm]

.control
set wr_singlescale
set wr_vecnames

* mirror chain against the core current
dc iref 5u 130u 1u
let tail_current = i(vtailpin)
let sink_gm = @n.xtail.xnt.nsg13_lv_nmos[gm]
let diode_gm = @n.xtail.xnr.nsg13_lv_nmos[gm]
let copy_gm = @n.xtail.xpr.nsg13_lv_pmos[gm]
wrdata tail_mirror tail_current sink_gm diode_gm copy_gm

* filter: resistor, and the pole seen from the gate line at the full-rate point
op
let filter_ohm = 0.1/(-i(vfilter))
print filter_ohm
ac dec 50 1k 100meg
let impedance = mag(v(vtail))
meas ac filter_dc_ohm find impedance at=1k
let half_power = filter_dc_ohm/sqrt(2)
meas ac filter_pole_hz when impedance=half_power fall=1
.endc
