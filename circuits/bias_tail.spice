* ----------------------------------------------------------------------------
* bias_tail.spice : filtered, cascoded tail current mirror
* ----------------------------------------------------------------------------
.subckt bias_tail vdd vss en_b bypass pg vcascp vcascn tail vtail vref

* reference copy
* half the core current, five of the core mirror's fingers, for the copy-chain matching share
xpr   pr1  pg vdd vdd sg13_lv_pmos w=45u l=2u ng=5
xprc  vref vcascp pr1 vdd sg13_lv_pmos w=90u l=0.5u ng=10

* reference diode
* 1/12 of the sink at the same 2 um length, and vcascn puts the sink at this Vds
xnr   vref vref vss vss sg13_lv_nmos w=40u l=2u ng=4

* gate filter
* 40 kOhm and about 25 pF with the sink gate, near 1 us
xrf   vref vtail vss rppd w=0.5u l=76u
xcf1  vtail vss cap_cmim w=60u l=60u
xcf2  vtail vss cap_cmim w=60u l=60u
xcf3  vtail vss cap_cmim w=60u l=60u
xcf4  vtail vss cap_cmim w=60u l=60u

* filter bypass, held on by the start-up
xbyp  vref bypass vtail vss sg13_lv_nmos w=2u l=0.13u

* output sink, 2N = 6 unit currents
* wide and near weak inversion for headroom at 1.08 V and 105 C
xnt   nt1  vtail vss vss sg13_lv_nmos w=480u l=2u ng=48
xntc  tail vcascn nt1 vss sg13_lv_nmos w=480u l=1u ng=48

* disable
xnen  vtail en_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends bias_tail
