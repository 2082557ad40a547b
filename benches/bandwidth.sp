Gondola-Bias bench stage gain-bandwidth, full-rate, from a step
* ----------------------------------------------------------------------------
* bandwidth.sp : gain and bandwidth of the bench stage driving the next stage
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
.param delta     = 2m
.param powered   = 0
.param gbw_typ   = 1.785
.param t_grid    = 10p

* The whole circuit's DC operating point has a zero-current solution, so the
* figures come from the held-start transient, after its tail is checked
* against a run from zero supply. gbw_typ is stage_gbw_ghz of the tt run
* (1.785 GHz on the 0.55 um pair of N = 3 and the 48-finger sink), for
* the row over corners.

* supply and pins
* every source ramps in 1 us, and en and range come through 1 kOhm
vdd    vdd   0   pwl 0 {powered*vdd} 1u {vdd}
vload  vl    0   pwl 0 {powered*vdd} 1u {vdd}
ven    ens   0   pwl 0 {powered*vdd} 1u {vdd}
vrange rgs   0   pwl 0 {powered*full_rate*vdd} 1u {full_rate*vdd}
vquarter qgs   0   pwl 0 {powered*quarter*vdd} 1u {quarter*vdd}
ren    ens   en    1k
rrange rgs   range 1k
rquarter qgs  quarter 1k

* differential input step
* +delta at 20 us with a 5 ps edge, through the 50 Ohm halves of cml_load
vd     vd    0   pwl 0 0 20u 0 20.000005u {delta}

* time-step grid
* The transients cap their step at 20 ns, which resolves the 20 us of settling
* and keeps points in the 49 ns window before the step, but not a rise of
* 100 ps to 300 ps. This pulse, on no other node, sets a breakpoint every
* t_grid for 2 ns after the step, so the rise is sampled finely while the
* settling keeps its coarse step. A 20 ns grid gave the same figures to
* every digit at four times the time.
vgrid  grid  0   pulse(0 1 20u {t_grid} {t_grid} {t_grid} {4*t_grid} {nint(2n/(4*t_grid))})

* first stage
xdut   vdd 0 en range quarter tail vtail vcascn gondola_bias
vtail  tail  tl  0
xload  vl 0 tl vd outp outn ip in cml_load

* next stage
* a second copy of the pair, its gates on the first stage's outputs and its
* own loads on vl
xnext  vl 0 tl2 outp outn outp2 outn2 outp2 outn2 cml_pair

* next stage's tail
* a second sink of the same devices as bias_tail's output sink, on vtail and vcascn
vtail2 tail2 tl2 0
xnt2   nt2   vtail  0   0 sg13_lv_nmos w=480u l=2u ng=48
xntc2  tail2 vcascn nt2 0 sg13_lv_nmos w=480u l=1u ng=48

* typical gain-bandwidth as a node voltage, for the control section
vgtyp  gtyp  0   {gbw_typ}

* live reference, from a held start
.include live_hold.spice

.save v(vd) v(outp) v(outn) v(gtyp) i(vtail) i(vtail2)

.control

* powered transient from zero supply, for the live check
tran 5n 20u 0 20n
meas tran tail_run avg i(vtail) from=19u to=19.9u

* held start, the step at 20 us
alterparam powered = 1
reset
tran 5n 20.05u 0 20n
meas tran tail_live avg i(vtail) from=19u to=19.9u
meas tran tail2_live avg i(vtail2) from=19u to=19.9u
.include step_bandwidth.control
let tail_ua        = -1e6*tail_live
let tail2_ua       = -1e6*tail2_live
let live_error_pct = 100*abs(tran1.tail_run - tail_live)/abs(tail_live)
print tail_ua tail2_ua live_error_pct
* asked the way round that a missing vector fails it
if live_error_pct le 5
  if step_ok
    let gbw_typ       = v(gtyp)[0]
    let stage_gbw_rel = stage_gbw_ghz/gbw_typ
    print stage_gain stage_bw_ghz stage_gbw_ghz stage_gbw_rel
  end
else
  echo "Error: the tail current at full-rate is not at its live operating point"
end
.endc
.end
