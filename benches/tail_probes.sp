Gondola-Bias tail figures at the pins against the devices' own
* ----------------------------------------------------------------------------
* tail_probes.sp : the model's pin probes of bias_tail, schematic only
* ----------------------------------------------------------------------------
* Runs the model's tail deck and reads the devices inside bias_tail as well,
* so it runs with --schematic and judges no row (make probes). A pin figure is
* a small-signal transfer, so each is set against the same transfer built
* from the devices' operating points:
* - sink: gm(xnt)/(1 + gds(xnt)/(gm + gmb + gds)(xntc)), the cascoded sink;
* - diode: gm(xnr) + gds(xnr), a diode's conductance;
* - copy: gm(xpr)/(1 + gds(xpr)/(gm + gmb + gds)(xprc)), the cascoded copy.
* It prints the largest deviation of each over core currents of 20 uA to
* 100 uA, which hold every corner's operating point at full-rate and
* low-power, and the deviation of each pin figure from the device's own gm at
* 54 uA. Quarter-rate's 6 uA to 10 uA lie below that span, where the diode
* figure departs by up to 1.7% and was not pursued.
.include cml_load.spice
.include model/tail.sp

.save @n.xtail.xnt.nsg13_lv_nmos[gm] @n.xtail.xnt.nsg13_lv_nmos[gds]
+ @n.xtail.xntc.nsg13_lv_nmos[gm] @n.xtail.xntc.nsg13_lv_nmos[gmb] @n.xtail.xntc.nsg13_lv_nmos[gds]
+ @n.xtail.xnr.nsg13_lv_nmos[gm] @n.xtail.xnr.nsg13_lv_nmos[gds]
+ @n.xtail.xpr.nsg13_lv_pmos[gm] @n.xtail.xpr.nsg13_lv_pmos[gds]
+ @n.xtail.xprc.nsg13_lv_pmos[gm] @n.xtail.xprc.nsg13_lv_pmos[gmb] @n.xtail.xprc.nsg13_lv_pmos[gds]

.control
* the model deck's sweep again, with the devices read
option reltol=1e-6
dc iref 5u 130u 1u
let sink_pin = (i(vtdn) - i(vtup))/2m
let copy_pin = (i(vrcd) - i(vrcu))/2m
let copy_pin_current = (i(vrcu) + i(vrcd))/2
let diode_pin = deriv(copy_pin_current)/deriv(v(vtail))
let sink_gm = abs(@n.xtail.xnt.nsg13_lv_nmos[gm])
let diode_gm = abs(@n.xtail.xnr.nsg13_lv_nmos[gm])
let copy_gm = abs(@n.xtail.xpr.nsg13_lv_pmos[gm])
let sink_cascode = abs(@n.xtail.xntc.nsg13_lv_nmos[gm]) + abs(@n.xtail.xntc.nsg13_lv_nmos[gmb]) + abs(@n.xtail.xntc.nsg13_lv_nmos[gds])
let copy_cascode = abs(@n.xtail.xprc.nsg13_lv_pmos[gm]) + abs(@n.xtail.xprc.nsg13_lv_pmos[gmb]) + abs(@n.xtail.xprc.nsg13_lv_pmos[gds])
let sink_device = sink_gm/(1 + abs(@n.xtail.xnt.nsg13_lv_nmos[gds])/sink_cascode)
let diode_device = diode_gm + abs(@n.xtail.xnr.nsg13_lv_nmos[gds])
let copy_device = copy_gm/(1 + abs(@n.xtail.xpr.nsg13_lv_pmos[gds])/copy_cascode)
* points 15 to 95 are core currents of 20 uA to 100 uA, point 49 is 54 uA
let sink_dev = 100*abs(sink_pin/sink_device - 1)
let diode_dev = 100*abs(diode_pin/diode_device - 1)
let copy_dev = 100*abs(copy_pin/copy_device - 1)
let sink_worst_pct = vecmax(sink_dev[15,95])
let diode_worst_pct = vecmax(diode_dev[15,95])
let copy_worst_pct = vecmax(copy_dev[15,95])
let sink_gm_pct = 100*(sink_pin[49]/sink_gm[49] - 1)
let diode_gm_pct = 100*(diode_pin[49]/diode_gm[49] - 1)
let copy_gm_pct = 100*(copy_pin[49]/copy_gm[49] - 1)
print sink_worst_pct
print diode_worst_pct
print copy_worst_pct
print sink_gm_pct
print diode_gm_pct
print copy_gm_pct
.endc
