* ----------------------------------------------------------------------------
* core.sp : string and K:1 devices of the drawn core
* ----------------------------------------------------------------------------
* The mirror, its cascodes and the disable device are held off, so ng reaches
* only the unit device and pg only the wide-branch cascode. src, rmid and rlow
* are held together, so the upper and middle string parts carry no current in
* the device sweeps.
vdd    vdd    0  {vdd}
ven    en     0  {vdd}
vpg    pg     pgs 0
vcascp vcascp 0  {vdd}
vng    ng     0  0
vsrc   src    0  0.1
vrmid  rmid   0  0
vrlow  rlow   0  0
xcore  vdd 0 en pg ng vcascp vcascc rmid rlow src bias_core

* pg and vcascc
* The wide branch's drain voltage moves K by a few percent, and it follows
* both vcascc and, through xmc2, pg. Both come from the circuit's own devices
* at the wide-branch current, as in the loop: a second core whose wide
* branch is off (vcascc at 0, src at vdd, as in tail.sp) sinks that current
* from its pg diode, pg follows that diode, and bias_cascode makes vcascc
* from it, so every share and size of the vcascc branch is read from the
* circuit. That loop has a dead state, as the core has, so the copy carries
* at least a tenth of the unit current, which is below the wide-branch
* current wherever the model reads it.
bcopy  pgc    0  i = max(-i(vpg), -0.1*i(vng))
epg    pgs    0  pgc 0 1
xcopy  vdd 0 en pgc ngc vcpc 0 vdd vdd vdd bias_core
xcasc  vdd 0 0 pgc ngc vcpc vcascn vcascc bias_cascode

.control
set wr_singlescale
set wr_vecnames

* string parts, devices off, 0.1 V across each in turn
* The upper part's current is read at rmid, because the wide branch's own
* leakage also flows into src, about 0.1% of it at ff and 105 C.
op
let r_upper = 0.1/i(vrmid)
print r_upper
alter vrmid dc=0.1
op
let r_middle = 0.1/(-i(vrmid))
print r_middle
alter vrlow dc=0.1
op
let r_lower = 0.1/(-i(vrlow))
print r_lower

* unit and wide branch against gate voltage, wide-branch source at each level
foreach level 0 0.05 0.1 0.15
  alter vsrc   dc=$level
  alter vrmid  dc=$level
  alter vrlow  dc=$level
  dc vng 0 0.65 2m
  let unit_current = -i(vng)
  let wide_current = -i(vpg)
  wrdata core_devices_at_$level unit_current wide_current
end
.endc
