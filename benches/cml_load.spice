* ----------------------------------------------------------------------------
* cml_load.spice : CML pair that loads the tail in every bench
* ----------------------------------------------------------------------------

* ============================================================================
* Pair and loads
* ============================================================================
* One CML stage as the link builds it. Each side is N units of the core's
* unit device, at its length and current density.
.subckt cml_pair vload vss tail gp gn outp outn dp dn

* loads
* 1 kOhm keeps the drop near 0.2 V at 27 C and under 0.35 V at 105 C
xrlp  vload outp vss rppd w=4u l=12u
xrln  vload outn vss rppd w=4u l=12u

* pair, N = 3 units a side
xm1a  dp   gp tail vss sg13_lv_nmos w=10u l=0.55u ng=2
xm1b  dp   gp tail vss sg13_lv_nmos w=10u l=0.55u ng=2
xm1c  dp   gp tail vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2a  dn   gn tail vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2b  dn   gn tail vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2c  dn   gn tail vss sg13_lv_nmos w=10u l=0.55u ng=2

.ends cml_pair

* ============================================================================
* Bench load
* ============================================================================
* The input common mode is the pair's own output common mode, as in a chain
* of identical stages, so the load drop follows the delivered current.
.subckt cml_load vload vss tail vd outp outn ip in

* input drive
* vd is the differential input, each half through 50 Ohm
ecm   cm   vss  vol='(v(outp)+v(outn))/2'
ep    sp   vss  vol='v(cm)+v(vd)/2'
en    sn   vss  vol='v(cm)-v(vd)/2'
rsp   sp   gp   50
rsn   sn   gn   50

* drain ammeters
vip   outp dp   0
vin   outn dn   0

xpair vload vss tail gp gn outp outn dp dn cml_pair

* currents as voltages, for .noise and .meas
hip   ip   vss  vip 1
hin   in   vss  vin 1

.ends cml_load
