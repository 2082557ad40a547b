* ----------------------------------------------------------------------------
* bias_startup.spice : start-up kick, filter bypass timer, enable inverter
* ----------------------------------------------------------------------------
.subckt bias_startup vdd vss en en_b pg ng vcascp bypass

* enable inverter
xpei  en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnei  en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode current sense
* 1/800 of the mirror, through its own cascode, so it moves only with cascode current
xps   ps1  pg vdd vdd sg13_lv_pmos w=0.15u l=6.6u
xpsc  sense vcascp ps1 vdd sg13_lv_pmos w=0.15u l=0.5u
xnsd  sense sense vss vss sg13_lv_nmos w=0.15u l=1u

* kick control
* the sense diode is mirrored 40 times at its own length against a pull-up of about 0.07 uA
* the pull-up is set by 80 um of channel, and the enable switch only gates it
xnsi  kick sense vss vss sg13_lv_nmos w=6u l=1u
xpse  pu1  en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpsu1 pu2  vss pu1 vdd sg13_lv_pmos w=0.15u l=20u
xpsu2 pu3  vss pu2 vdd sg13_lv_pmos w=0.15u l=20u
xpsu3 pu4  vss pu3 vdd sg13_lv_pmos w=0.15u l=20u
xpsu4 kick vss pu4 vdd sg13_lv_pmos w=0.15u l=20u
xnkd  kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* kick
* pulls pg into ng and vcascp low, since the cascodes stay off with vcascp at vdd
* xnk1 is 4 um because the long pull-up raises kick slowly after en rises
xnk1  pg   kick ng vss sg13_lv_nmos w=4u l=0.13u
xnk2  vcascp kick vss vss sg13_lv_nmos w=2u l=0.13u

* ng and sense clamps while disabled
* the sense node otherwise keeps its charge after en falls and holds the kick back
xnng  ng   en_b vss vss sg13_lv_nmos w=1u l=0.13u
xnsr  sense en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* bypass timer
* 1/200 of the mirror into 0.2 pF, about 2 us at full-rate and 3.5 us in low-power
xpd   pd1  pg vdd vdd sg13_lv_pmos w=0.6u l=6.6u
xpdc  dly  vcascp pd1 vdd sg13_lv_pmos w=0.6u l=0.5u
xcd   dly  vss cap_cmim w=11.3u l=11.3u
xndr1 dly  kick vss vss sg13_lv_nmos w=0.5u l=0.13u
xndr2 dly  en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* bypass driver
* xnbs copies the sense diode and starves the pull-down, so the slow rise of dly
* draws at most one sense current and xpbi raises bypass unopposed in a ramp
xpbi  bypass dly vdd vdd sg13_lv_pmos w=0.15u l=10u
xnbi  bypass dly bn1 vss sg13_lv_nmos w=0.15u l=10u
xnbs  bn1  sense vss vss sg13_lv_nmos w=0.15u l=1u

.ends bias_startup
