* ----------------------------------------------------------------------------
* tail.sp : delivered tail against core current, and the gate filter
* ----------------------------------------------------------------------------
* The core's pg side is copied with the kit devices of bias_core (pMOS
* mirror device and cascode, diode through the cascode), and ng by one unit
* device, both carrying iref. The tail pin sits at the bench pair's source.
.param tail_pin = 0.7
vdd    vdd   0   {vdd}
ven_b  en_b  0   0
vbyp   bypass 0  0
iref   pg    rs  20u
vsense rs    0   0
fng    vdd   ng  vsense 1
xp2    p2s   pg  vdd vdd sg13_lv_pmos w=36u l=2u ng=4
xpc2   pg    vcascp p2s vdd sg13_lv_pmos w=72u l=0.5u ng=8
xm1    ng    ng  0   0   sg13_lv_nmos w=12u l=2u ng=2
xcascode vdd 0 en_b pg ng vcascp vcascn vcascc bias_cascode
xtail  vdd 0 en_b bypass pg vcascp vcascn tail vtail bias_tail
vtailpin tail 0  {tail_pin}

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
dc iref 2u 45u 0.5u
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
