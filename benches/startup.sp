Gondola-Bias start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp : tail settling after a supply ramp, against the live point
* ----------------------------------------------------------------------------
* the leaf cells that a configuration supplies are dropped from these includes
.include ../circuits/bias_core.spice
.include ../circuits/bias_startup.spice
.include ../circuits/bias_cascode.spice
.include ../circuits/bias_range.spice
.include ../circuits/bias_tail.spice
.include ../circuits/gondola_bias.spice
.include cml_load.spice

.param full_rate = 1
.param quarter   = 0
.param ramp      = 1u
.param further   = 0
.param powered   = 0
.param t_cross   = {ramp*min(1.08/vdd, 1)}
.param t_stop    = {ramp + 25u}
.param t_step    = {max(10n, ramp/1e5)}
.param t_max     = {max(20n, ramp/10000)}
.param wave      = 0
.csparam wave    = {wave}

* Without a maximum step ngspice caps its step at the print step for the
* whole run, so the maximum step follows the ramp instead, at least 20 ns.
* ramp/2000 stopped once with 'timestep too small' (mos_slow, low-power,
* 1 ms), and ramp/5000 stopped the same way at 0.532 ms (mos_slow,
* low-power, 1 ms, node en), so it is held at ramp/10000, which matched the
* 10 ns figures at the five corners.
* wave = 1 writes the ramp run to startup_wave.txt in the run folder

* supply and pins
* powered = 1 turns every ramp into its final DC value and holds a live start
vdd    vdd   0   pwl 0 {powered*vdd} {ramp} {vdd}
vload  vl    0   pwl 0 {powered*vdd} {ramp} {vdd}
ven    ens   0   pwl 0 {powered*vdd} {ramp} {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} {ramp} {full_rate*vdd}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} {ramp} {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k
vd     vd    0   0

xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* further stage tails on vtail and vcascn, into one shared load
* m copies of the kit's devices, left out when further = 0 (the kit's
* mismatch models refuse m = 0)
.if (further > 0)
xnt2   t2s   vtail  0   0 sg13_lv_nmos w=480u l=2u ng=48 m={further}
xntc2  t2    vcascn t2s 0 sg13_lv_nmos w=480u l=1u ng=48 m={further}
xrl2   vl    t2     0 rppd w=4u l=4u m={further}
.endif

* live reference, from a held start
.include live_hold.spice

* time-step grid of the 1 us ramps
* After the grid the step grows to 20 ns, where the settling figure at slow,
* quarter-rate, with two further tails was within 0.002 points of a 5 ns
* step (0.013 points at 50 ns).
.include ramp_grid.spice

.tran {t_step} {t_stop} 0 {t_max}

* window start as a node voltage, for the control section, and as a
* breakpoint, so that a time point falls at the start of the window
vfrom  t_from 0  {t_cross+5u}
vmark  mark   0  pwl 0 0 {t_cross+5u} 0 {t_cross+5u+1n} 1

.control
save i(vtail) v(t_from) v(vdd)
run
if wave
  set wr_singlescale wr_vecnames
  wrdata startup_wave.txt i(vtail) v(vdd)
end
let tail_wave = i(vtail)
let window    = time ge v(t_from)[0]

* live point at the final supply, from a held start
alterparam powered = 1
reset
tran 10n 40u 0 50n
meas tran tail_live avg i(vtail) from=35u to=40u
let tail_live_ua = -1e6*tail_live
print tail_live_ua

setplot tran1
let deviation  = abs(tail_wave - tran2.tail_live)*window
let settle_pct = 100*vecmax(deviation)/abs(tran2.tail_live)
print settle_pct
.endc
.end
