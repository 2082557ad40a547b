* ----------------------------------------------------------------------------
* gondola_bias.spice : top level of the constant-gm bias generator
* ----------------------------------------------------------------------------
.subckt gondola_bias vdd vss en range quarter tail vtail vcascn

xcore    vdd vss en pg ng vcascp vcascc rmid rlow src      bias_core
xstartup vdd vss en en_b range quarter pg ng vcascp vref bypass bias_startup
xcascode vdd vss en_b pg ng vcascp vcascn vcascc           bias_cascode
xrange   vdd vss range quarter rmid rlow                 bias_range
xtail    vdd vss en_b bypass pg vcascp vcascn tail vtail vref bias_tail

* estimated wire loads
* pg, ng and vcascp run to every block, about 200 um of Metal2 each
cw_pg     pg     vss 30f
cw_ng     ng     vss 30f
cw_vcascp vcascp vss 30f
cw_vcascn vcascn vss 20f
cw_vcascc vcascc vss 10f
cw_rmid   rmid   vss 10f
cw_rlow   rlow   vss 10f
cw_bypass bypass vss 10f
cw_vref   vref   vss 10f
cw_en_b   en_b   vss 15f

* en, range and quarter run from their pins to two blocks each
cw_en     en      vss 15f
cw_range  range   vss 15f
cw_quarter quarter vss 15f

.ends gondola_bias
