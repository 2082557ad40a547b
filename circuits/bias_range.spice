* ----------------------------------------------------------------------------
* bias_range.spice : range switches across the string and their decode
* ----------------------------------------------------------------------------
* range  quarter  switches on          range
*   1    either   xsw (and xswl)       full-rate
*   0      0      xswl                 low-power
*   0      1      none                 quarter-rate
.subckt bias_range vdd vss range quarter rmid rlow

* decode, static CMOS at minimum size
* lowon = nand(not range, quarter) turns xswl on in full-rate and low-power
xpri  range_b range   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnri  range_b range   vss vss sg13_lv_nmos w=0.3u  l=0.13u
xpna  lowon   range_b vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xpnb  lowon   quarter vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnna  lowon   range_b nna vss sg13_lv_nmos w=0.3u  l=0.13u
xnnb  nna     quarter vss vss sg13_lv_nmos w=0.3u  l=0.13u

* switches, parallel to vss, minimum length for the least leakage per on-conductance
* xsw shorts the middle and lower parts (19 segments) in full-rate, xswl the
* lower part (13 segments) in low-power. Each on-resistance is at most 1% of
* the part it shorts at ss, 105 C, 1.08 V, and both leak together at most 1%
* of the quarter-rate branch at ff, 105 C, 1.32 V.
xsw   rmid range  vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xswl  rlow lowon  vss vss sg13_lv_nmos w=25u l=0.13u ng=5

.ends bias_range
