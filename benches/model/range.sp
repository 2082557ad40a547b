* ----------------------------------------------------------------------------
* range.sp : on-resistance and leakage of the range switch
* ----------------------------------------------------------------------------
* on, carrying a full-rate core current
vrange range 0    {vdd}
ion    0     ron  54u
xon    ron 0 range bias_range

* off, with the tap swept over its low-power range
vtap   tap   0    0.05
xoff   tap 0 0 bias_range

.control
set wr_singlescale
set wr_vecnames
op
let switch_on_ohm = v(ron)/54u
print switch_on_ohm
dc vtap 0 0.15 5m
let leakage = -i(vtap)
wrdata range_leakage leakage
.endc
