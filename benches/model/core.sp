* ----------------------------------------------------------------------------
* core.sp : string and K:1 devices of the drawn core
* ----------------------------------------------------------------------------
* The mirror, its cascodes and the disable device are held off, so ng reaches
* only the unit device and pg only the wide-branch cascode. src and rmid are
* held together, so the upper string carries no current in the device sweeps.
* vcascc comes from a copy of the diode pair of bias_cascode at a quarter of
* the unit current, as in the circuit, because the wide branch's drain
* voltage moves K by a few percent.
vdd    vdd    0  {vdd}
ven    en     0  {vdd}
vpg    pg     0  {vdd}
vcascp vcascp 0  {vdd}
vng    ng     0  0
vsrc   src    0  0.1
vrmid  rmid   0  0
xcore  vdd 0 en pg ng vcascp vcascc rmid src bias_core

* vcascc
fcascc vcascc vdd vng 0.25
xndc   vcascc vcascc ncx 0 sg13_lv_nmos w=24u l=1u ng=2
xndd   ncx    ncx    0   0 sg13_lv_nmos w=3.5u l=2u

.control
set wr_singlescale
set wr_vecnames

* string, devices off
op
let r_upper = 0.1/(-i(vsrc))
print r_upper
alter vrmid dc=0.1
op
let r_lower = 0.1/(-i(vrmid))
print r_lower

* unit and wide branch against gate voltage, wide-branch source at each level
foreach level 0 0.05 0.1 0.15
  alter vsrc   dc=$level
  alter vrmid  dc=$level
  dc vng 0 0.75 2m
  let unit_current = -i(vng)
  let wide_current = -i(vpg)
  wrdata core_devices_at_$level unit_current wide_current
end
.endc
