* ----------------------------------------------------------------------------
* range.sp : on-resistance and leakage of both range switches
* ----------------------------------------------------------------------------
vdd    vdd   0    {vdd}

* xsw on, range high, carrying a full-rate core current, rlow grounded
vrange range 0    {vdd}
ion    0     ron  54u
xon    vdd 0 range 0 ron 0 bias_range

* xswl on, range and quarter low, carrying a low-power core current
* rmid is grounded, so xsw adds no leakage to the reading.
ionl   0     ronl 27u
xonl   vdd 0 0 0 0 ronl bias_range

* both off, range low and quarter high, each tap through its own ammeter
vtap   tap   0    0.05
vmid   tap   tapm 0
vlow   tap   tapl 0
xoff   vdd 0 0 vdd tapm tapl bias_range

.control
set wr_singlescale
set wr_vecnames
op
let switch_on_ohm = v(ron)/54u
let low_switch_on_ohm = v(ronl)/27u
print switch_on_ohm low_switch_on_ohm
dc vtap 0 0.15 5m
let leakage = i(vmid)
let low_leakage = i(vlow)
wrdata range_leakage leakage low_leakage
.endc
