* ----------------------------------------------------------------------------
* bias_core.spice : K:1 beta-multiplier core, cascoded pMOS mirror
* ----------------------------------------------------------------------------
.subckt bias_core vdd vss en pg ng vcascp vcascc rmid rlow src

* unit branch
* the CML devices' length, so every pair device is N = 3 of these units
* About 54 uA at full-rate, because at this length only the unit current
* keeps the K:1 offset inside the mismatch row.
xm1   ng   ng vss vss sg13_lv_nmos w=10u l=0.55u ng=2

* wide branch, K = 8 units
* one instance a unit, so every unit draws its own mismatch
xm2a  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2b  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2c  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2d  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2e  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2f  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2g  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2
xm2h  m2d  ng src vss sg13_lv_nmos w=10u l=0.55u ng=2

* wide-branch cascode
* holds the drain of the K units still while pg follows the supply
xmc2  pg   vcascc m2d vss sg13_lv_nmos w=192u l=1u ng=16

* source string
* Equal segments, as drawn, because every segment end adds the rppd head
* resistance and its negative TC. The upper five set full-rate gm, and
* bias_range shorts the rest at rmid. The middle six, 1.2 times the upper
* part because gm*R rises toward ln K, are added in low-power, where
* bias_range shorts the lower part at rlow. The lower 13 are added in
* quarter-rate, where the core runs in weak inversion. The length centres
* full-rate gm at tt, and each count centres its range at tt.
xrup1 src  su1  vss rppd w=2u l=2.605u
xrup2 su1  su2  vss rppd w=2u l=2.605u
xrup3 su2  su3  vss rppd w=2u l=2.605u
xrup4 su3  su4  vss rppd w=2u l=2.605u
xrup5 su4  rmid vss rppd w=2u l=2.605u
xrlo1 rmid sl1  vss rppd w=2u l=2.605u
xrlo2 sl1  sl2  vss rppd w=2u l=2.605u
xrlo3 sl2  sl3  vss rppd w=2u l=2.605u
xrlo4 sl3  sl4  vss rppd w=2u l=2.605u
xrlo5 sl4  sl5  vss rppd w=2u l=2.605u
xrlo6 sl5  rlow vss rppd w=2u l=2.605u
xrq1  rlow sq1  vss rppd w=2u l=2.605u
xrq2  sq1  sq2  vss rppd w=2u l=2.605u
xrq3  sq2  sq3  vss rppd w=2u l=2.605u
xrq4  sq3  sq4  vss rppd w=2u l=2.605u
xrq5  sq4  sq5  vss rppd w=2u l=2.605u
xrq6  sq5  sq6  vss rppd w=2u l=2.605u
xrq7  sq6  sq7  vss rppd w=2u l=2.605u
xrq8  sq7  sq8  vss rppd w=2u l=2.605u
xrq9  sq8  sq9  vss rppd w=2u l=2.605u
xrq10 sq9  sq10 vss rppd w=2u l=2.605u
xrq11 sq10 sq11 vss rppd w=2u l=2.605u
xrq12 sq11 sq12 vss rppd w=2u l=2.605u
xrq13 sq12 vss  vss rppd w=2u l=2.605u

* pMOS mirror
* W/L 45 keeps the mirror in moderate inversion, so Vsg leaves room for
* both the mirror and its cascode at ff and 105 C, with 180 um^2 a device
xp1   p1s  pg vdd vdd sg13_lv_pmos w=90u l=2u ng=10
xp2   p2s  pg vdd vdd sg13_lv_pmos w=90u l=2u ng=10

* pMOS cascodes
* wide, so Vdsat stays near its weak-inversion floor
xpc1  ng   vcascp p1s vdd sg13_lv_pmos w=180u l=0.5u ng=20
xpc2  pg   vcascp p2s vdd sg13_lv_pmos w=180u l=0.5u ng=20

* disable
xpen  pg   en vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias_core
