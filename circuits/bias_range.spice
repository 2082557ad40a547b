* ----------------------------------------------------------------------------
* bias_range.spice : range switch across the grounded string part
* ----------------------------------------------------------------------------
.subckt bias_range rmid vss range

* minimum length for the highest threshold and the least leakage per on-conductance
* 60 um gives 15 Ohm, 0.25% of the grounded part, at ss, 105 C and 1.08 V
* It leaks 63 nA at 50 mV, ff, 105 C and 1.32 V, which is 0.8% of the
* low-power branch and lowers gm_ratio by about 0.4%.
xsw   rmid range vss vss sg13_lv_nmos w=60u l=0.13u ng=12

.ends bias_range
