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
*
* Every figure of bias_tail is taken at its pins, because extraction renames
* its devices. Copies of the tail share pg, vcascp and vcascn with the one
* under test, and each has its own vref:
* - sink gm: tail current of two copies whose gate line is driven 1 mV either
*   side of the tested tail's, with bypass low and the tail pin held at the
*   tested tail's source voltage; this is the cascoded sink's transconductance;
* - copy gm and copy current: vtail current of two copies with bypass high and
*   vtail held 0.2 V below vss, so that the reference diode is off and the
*   reference copy's current leaves at the pin, with pg 1 mV either side;
* - diode conductance (gm + gds): that copy current against the tested tail's
*   vtail along the sweep, because at DC with bypass low vtail is the diode's
*   own gate and drain. The vtail current with bypass high would carry the
*   bypass switch's on-resistance in series with the diode.
* The sweep runs at reltol 1e-6, because the diode's conductance is a
* derivative along it.
vdd    vdd   0   {vdd}
vload  vl    0   {vdd}
vd     vd    0   0
ven    en    0   {vdd}
ven_b  en_b  0   0
vbyp   bypass 0  0
iref   pg    rs  54u
vsense rs    0   0
xcore    vdd 0 en pg ng vcascp 0 vdd vdd vdd bias_core
xcascode vdd 0 en_b pg ng vcascp vcascn vcascc bias_cascode
xtail    vdd 0 en_b bypass pg vcascp vcascn tail vtail vref bias_tail
vtailpin tail tl 0
xload    vl 0 tl vd outp outn ip in cml_load

* sink probe: gate line 1 mV above and below, tail pin at the pair's source
esup  gup   dup   vtail 0 1
vsup  dup   0     1m
esdn  gdn   ddn   vtail 0 1
vsdn  ddn   0     -1m
estl  tlx   0     tl    0 1
xsup  vdd 0 en_b bypass pg vcascp vcascn tup gup rup bias_tail
vtup  tup   tlx   0
xsdn  vdd 0 en_b bypass pg vcascp vcascn tdn gdn rdn bias_tail
vtdn  tdn   tlx   0

* copy probe: bypass high, vtail 0.2 V below vss, pg 1 mV above and below
ecup  pup   cup   pg    0 1
vcup  cup   0     1m
ecdn  pdn   cdn   pg    0 1
vcdn  cdn   0     -1m
vlow  vlo   0     -0.2
xcup  vdd 0 en_b vdd pup vcascp vcascn vdd vcpu rcpu bias_tail
vrcu  vcpu  vlo   0
xcdn  vdd 0 en_b vdd pdn vcascp vcascn vdd vcpd rcpd bias_tail
vrcd  vcpd  vlo   0

* filter resistor alone, and a test current into the filtered gate line
vfilter  rf    0  0.1
xfilter  rf    0  0 rppd w=0.5u l=76u
iprobe   0     vtail dc 0 ac 1

.save i(vtailpin) i(vtup) i(vtdn) i(vrcu) i(vrcd) i(vfilter) v(vtail) v(pg)

.control
set wr_singlescale
set wr_vecnames

* mirror chain against the core current
option reltol=1e-6
dc iref 1u 130u 1u
let tail_current = i(vtailpin)
let sink_gm = (i(vtdn) - i(vtup))/2m
let copy_gm = (i(vrcd) - i(vrcu))/2m
let copy_current = (i(vrcu) + i(vrcd))/2
let diode_gm = deriv(copy_current)/deriv(v(vtail))
wrdata tail_mirror tail_current sink_gm diode_gm copy_gm
option reltol=1e-4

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
