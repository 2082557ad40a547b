* ----------------------------------------------------------------------------
* cml_load.spice : CML pair that loads the tail in every bench
* ----------------------------------------------------------------------------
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

* loads
* 1 kOhm keeps the drop near 0.2 V at 27 C and under 0.35 V at 105 C
xrlp  vload lp  vss rppd w=4u l=12u
xrln  vload ln  vss rppd w=4u l=12u
vip   lp   outp 0
vin   ln   outn 0

* pair, N = 8 units a side
xm1a  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1b  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1c  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1d  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1e  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1f  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1g  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm1h  outp gp tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2a  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2b  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2c  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2d  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2e  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2f  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2g  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2
xm2h  outn gn tail vss sg13_lv_nmos w=12u l=2u ng=2

* currents as voltages, for .noise and .meas
hip   ip   vss  vip 1
hin   in   vss  vin 1

.ends cml_load
