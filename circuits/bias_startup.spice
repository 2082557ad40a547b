* ----------------------------------------------------------------------------
* bias_startup.spice : start-up kick, filter bypass timer and re-arm, vref boost
* ----------------------------------------------------------------------------
.subckt bias_startup vdd vss en en_b range quarter pg ng vcascp vref bypass

* enable inverter
xpei  en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnei  en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode current sense
* 1/800 of the mirror, through its own cascode, so it moves only with cascode current
xps   ps1  pg vdd vdd sg13_lv_pmos w=0.15u l=6.6u
xpsc  sense vcascp ps1 vdd sg13_lv_pmos w=0.15u l=0.5u

* sense diode
* four 0.15 um x 2 um units in series: W/L one eighth of a unit and four
* units of area against threshold mismatch in weak inversion; units of 2 um
* keep its inner nodes to three, as seven inner nodes of 1 um units stopped
* the enable bench's transient at mos_fast
xnsd1 sense sense sd1 vss sg13_lv_nmos w=0.15u l=2u
xnsd2 sd1  sense sd2 vss sg13_lv_nmos w=0.15u l=2u
xnsd3 sd2  sense sd3 vss sg13_lv_nmos w=0.15u l=2u
xnsd4 sd3  sense vss vss sg13_lv_nmos w=0.15u l=2u

* kick control
* 30 of the diode's units in parallel sink 120 sense currents against a
* pull-up of about 0.05 uA, so the kick lets go below a third of the live
* quarter-rate mirror current at every corner crossing. The ratio's
* threshold mismatch comes from 4 and 30 units of 0.3 um^2, a sigma of about
* 0.19 in its logarithm with the sense copy's at ss, -40 C, 1.32 V.
* the pull-up is set by 120 um of channel, and the enable switch only gates it
* Six devices of 20 um, because at 30 um the kit's model sent the inner nodes
* several volts below ground and stopped transients.
xnsi  kick sense vss vss sg13_lv_nmos w=4.5u l=2u ng=30
xpse  pu1  en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpsu1 pu2  vss pu1 vdd sg13_lv_pmos w=0.15u l=20u
xpsu2 pu3  vss pu2 vdd sg13_lv_pmos w=0.15u l=20u
xpsu3 pu4  vss pu3 vdd sg13_lv_pmos w=0.15u l=20u
xpsu4 pu5  vss pu4 vdd sg13_lv_pmos w=0.15u l=20u
xpsu5 pu6  vss pu5 vdd sg13_lv_pmos w=0.15u l=20u
xpsu6 kick vss pu6 vdd sg13_lv_pmos w=0.15u l=20u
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
* 1/200 of the mirror into 0.2 pF, about 1.7 us at full-rate, 4.4 us in
* low-power and 11 us in quarter-rate at tt
xpd   pd1  pg vdd vdd sg13_lv_pmos w=0.6u l=6.6u
xpdc  dly  vcascp pd1 vdd sg13_lv_pmos w=0.6u l=0.5u
xcd   dly  vss cap_cmim w=11.3u l=11.3u
xndr1 dly  kick vss vss sg13_lv_nmos w=0.5u l=0.13u
xndr2 dly  en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* bypass driver
* xnbs has the sense diode's W/L in one device and starves the pull-down, so
* the slow rise of dly draws about one sense current and xpbi raises bypass
* unopposed in a ramp
xpbi  bypass dly vdd vdd sg13_lv_pmos w=0.15u l=10u
xnbi  bypass dly bn1 vss sg13_lv_nmos w=0.15u l=10u
xnbs  bn1  sense vss vss sg13_lv_nmos w=0.15u l=8u

* timer re-arm on every edge of range and quarter
* Each pin against a copy of itself delayed by a weak inverter into a gate
* capacitor, about 8 ns. An AOI gate is low while either pin differs from
* its delayed copy, and its inverter then empties the timer capacitor, so the
* bypass runs one timer period after every change of range.
xpra  ra_b  range  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnra  ra_b  range  vss vss sg13_lv_nmos w=0.15u l=0.13u
xprd  ra_d  ra_b   vdd vdd sg13_lv_pmos w=0.15u l=1u
xnrd  ra_d  ra_b   vss vss sg13_lv_nmos w=0.15u l=4u
xcrd  vss   ra_d   vss vss sg13_lv_nmos w=2u    l=2u
xprn  ra_dn ra_d   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnrn  ra_dn ra_d   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpqa  qa_b  quarter vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnqa  qa_b  quarter vss vss sg13_lv_nmos w=0.15u l=0.13u
xpqd  qa_d  qa_b   vdd vdd sg13_lv_pmos w=0.15u l=1u
xnqd  qa_d  qa_b   vss vss sg13_lv_nmos w=0.15u l=4u
xcqd  vss   qa_d   vss vss sg13_lv_nmos w=2u    l=2u
xpqn  qa_dn qa_d   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
xnqn  qa_dn qa_d   vss vss sg13_lv_nmos w=0.15u l=0.13u

* rearm_b = not(range.ra_dn + ra_b.ra_d + quarter.qa_dn + qa_b.qa_d)
xnrr1 rearm_b range   rr1 vss sg13_lv_nmos w=0.3u l=0.13u
xnrr2 rr1     ra_dn   vss vss sg13_lv_nmos w=0.3u l=0.13u
xnrf1 rearm_b ra_b    rf1 vss sg13_lv_nmos w=0.3u l=0.13u
xnrf2 rf1     ra_d    vss vss sg13_lv_nmos w=0.3u l=0.13u
xnqr1 rearm_b quarter qr1 vss sg13_lv_nmos w=0.3u l=0.13u
xnqr2 qr1     qa_dn   vss vss sg13_lv_nmos w=0.3u l=0.13u
xnqf1 rearm_b qa_b    qf1 vss sg13_lv_nmos w=0.3u l=0.13u
xnqf2 qf1     qa_d    vss vss sg13_lv_nmos w=0.3u l=0.13u
xprr1 pa1     range   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xprr2 pa1     ra_dn   vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xprf1 pa2     ra_b    pa1 vdd sg13_lv_pmos w=0.3u l=0.13u
xprf2 pa2     ra_d    pa1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpqr1 pa3     quarter pa2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpqr2 pa3     qa_dn   pa2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpqf1 rearm_b qa_b    pa3 vdd sg13_lv_pmos w=0.3u l=0.13u
xpqf2 rearm_b qa_d    pa3 vdd sg13_lv_pmos w=0.3u l=0.13u
xpre  rearm   rearm_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnre  rearm   rearm_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xndr3 dly     rearm   vss vss sg13_lv_nmos w=0.5u l=0.13u

* vref boost at start-up
* About six tenths of the reference copy into vref while the boost timer runs,
* 1/130 of the mirror into 0.1 pF, so it ends near where the copy alone
* would have charged the filter in every range and before the bypass does.
* It integrates the mirror current from the start, as the filter's charge
* does, and only en re-arms it, as a range change needs no boost.
xpbo  bo1   pg     vdd vdd sg13_lv_pmos w=27u   l=2u ng=3
xpbs  vref  bdly   bo1 vdd sg13_lv_pmos w=1u    l=0.13u
xpbt  bdly  pg     vdd vdd sg13_lv_pmos w=0.7u  l=2u
xcbt  bdly  vss    cap_cmim w=8u l=8u
xnbt  bdly  en_b   vss vss sg13_lv_nmos w=0.5u  l=0.13u

.ends bias_startup
