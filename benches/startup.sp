Gondola-Bias start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp : tail settling after a supply ramp, against the live point
* ----------------------------------------------------------------------------
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param ramp      = 1u
.param powered   = 0
.param t_cross   = {ramp*min(1.08/vdd, 1)}
.param t_stop    = {ramp + 25u}

* supply and pins
* powered = 1 turns every ramp into its final DC value, for the live point
vdd    vdd   0   pwl 0 {powered*vdd} {ramp} {vdd}
vload  vl    0   pwl 0 {powered*vdd} {ramp} {vdd}
ven    ens   0   pwl 0 {powered*vdd} {ramp} {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} {ramp} {full_rate*vdd}
ren    ens   en    1k
rrange rgs   range 1k
vd     vd    0   0

xdut   vdd 0 en range tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

.tran 10n {t_stop}

* window start as a node voltage, for the control section
vfrom  t_from 0  {t_cross+5u}

.control
save i(vtail) v(t_from)
run
let tail_wave = i(vtail)
let window    = time ge v(t_from)[0]

* live operating point at the final supply
alterparam powered = 1
reset
op
let tail_live = i(vtail)
let tail_live_ua = -1e6*tail_live
print tail_live_ua

setplot tran1
let deviation  = abs(tail_wave - op1.tail_live)*window
let settle_pct = 100*vecmax(deviation)/abs(op1.tail_live)
print settle_pct
.endc
.end
