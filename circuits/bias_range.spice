* ----------------------------------------------------------------------------
* bias_range.spice : range switch across the grounded string part
* ----------------------------------------------------------------------------
.subckt bias_range rmid vss range

* minimum length for the lowest threshold and the least leakage per on-conductance
* 60 um keeps Ron under 1% of the grounded part at ss, 105 C, 1.08 V
xsw   rmid range vss vss sg13_lv_nmos w=60u l=0.13u ng=12

.ends bias_range
