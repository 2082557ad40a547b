* ----------------------------------------------------------------------------
* bias_cascode.spice : wide-swing cascode bias for vcascp and vcascn
* ----------------------------------------------------------------------------
.subckt bias_cascode vdd vss en_b pg ng vcascp vcascn vcascc

* vcascp branch
* half-unit sink, one finger of the unit at its length
* this kit's current depends on finger width, so every mirror keeps its fingers equal
xnq   vcascp ng vss vss sg13_lv_nmos w=5u l=0.55u
* half-size copy of the core pMOS cascode over a triode device
* The triode device sets the mirror Vsd. Its width splits the room of the
* diode-side stack between xp2 cold and xpc2 hot, where both sit near 0.
xpda  vcascp vcascp pdx vdd sg13_lv_pmos w=90u l=0.5u ng=10
xpdb  pdx  vcascp vdd vdd sg13_lv_pmos w=12u l=1.5u

* vcascn branch
* one mirror finger, a tenth of the core current, cascoded like the core
xpq   pq1  pg vdd vdd sg13_lv_pmos w=9u l=2u
xpqc  vcascn vcascp pq1 vdd sg13_lv_pmos w=18u l=0.5u ng=2
* two diodes at the tail density, a tenth of the core current
* the lower one puts the sink at the Vds of the reference diode
xnda  vcascn vcascn ndx vss sg13_lv_nmos w=7.9u l=1u
xndb  ndx  ndx vss vss sg13_lv_nmos w=7.9u l=2u

* vcascc branch, for the wide-branch cascode of the core
* one mirror finger into a small replica of that cascode over a diode,
* which together set the drain of the K units
* The diode width splits the room between xm2 at ff hot and xmc2 at ss hot.
xpc   pc1  pg vdd vdd sg13_lv_pmos w=9u l=2u
xpcc  vcascc vcascp pc1 vdd sg13_lv_pmos w=18u l=0.5u ng=2
xndc  vcascc vcascc ncx vss sg13_lv_nmos w=24u l=1u ng=2
xndd  ncx  ncx vss vss sg13_lv_nmos w=3.3u l=2u

* disable
xnen  vcascn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnenc vcascc en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bias_cascode
