==============================
Gondola-Bias design notes
==============================

1. Operating point
==================

The first simulation replaced the estimates of the plan, later revisions
re-centred the string on replica gm measured as the pair device's own gm, and
the unit then moved to the link's device length (section 12). The figures of
the last column come from run R10 (section 12) at the typical corner, and those
of the string and the supply from run R18 after quarter-rate was added
(section 13).

The values that moved are listed in this table.

=========================  ======================  ==============================
Quantity                   Plan                    This revision
=========================  ======================  ==============================
Bench device               N = 4 to 8 units        N = 3 units
Unit device                12 um^2 or more         W/L = 10 um / 0.55 um,
                                                   2 fingers
K                          8                       8
Unit current, full-rate    gm*Vov/(2N) or more     about 55 uA
Upper string part          R_full                  5 rppd segments 2 um x
                                                   2.605 um
Middle string part         1.3 R_full              6 equal segments, 1.2 times
Lower string part          about 14 segments       13 equal segments
Tail reference             quarter current         half a core current
Tail sink                  16 unit currents        6 unit currents, W/L =
                                                   480 um / 2 um, 334 uA
Load RL                    for headroom hot        rppd 4 um x 12 um, about 800 Ohm
Supply overhead            155 uA estimate         178.7 uA
=========================  ======================  ==============================

Replica gm reads 2.0016 mS at tt with every cell extracted, the ratio to
low-power 2.017 and the ratio to quarter-rate 3.967 (run R18). The first
design had N = 8 units of 12 um / 2 um at about 19 uA, a tail reference of one
unit current and a 640 um sink (run R4); section 12 gives the trade that moved
it.

2. Changes to the architecture
==============================

The wide branch of the core has an nMOS cascode (xmc2), biased by a third
output of bias_cascode, vcascc. Without it the drain of the K units follows pg
and so the supply, and the core current moved 6.2% from 1.08 V to 1.32 V. With
it the tail moves 0.8% at tt.

The tail reference is a plain diode. vcascn is made of two stacked diodes at the
tail's own density, so the sink runs at the Vds of the reference diode at every
corner. vcascp is a half-size copy of the core's pMOS cascode over a narrow
triode device that sets the Vsd of the mirror.

The source string is written in the schematic as the eleven equal segments that
are drawn, five for the upper part and six for the grounded part. Every segment
end adds the rppd head resistance of about 17.5 Ohm and its -950 ppm/K, so one
long resistor would read about 2% low in R against the drawn string. The plan's
four and five segments gave a ratio of 2.054 once replica gm was measured as the
device's own gm, outside the 2% centring aim, so the split moved to five and six.
Quarter-rate added a lower part of thirteen segments below a tap rlow, and
every segment is now 2.605 um long (section 13).

Replica gm is the mean of the two pair devices' own gm at balance, each the sum
of the gm of its eight units from the operating point of the powered transient.
A second transient holds both drains at their balance voltages and steps the
input by 2 mV each way, and the gm bench prints an error and no figure when that
difference and the operating-point figure disagree by more than 0.5%. The worst
disagreement over the corners is 0.013%. The transconductance through RL,
(i1 - i2)/(v1 - v2), is printed beside it as stage_gm and is about 5% lower.

3. Design failures
==================

Each failure met on the way is listed with its cause and its fix. The figures
of this section come from `signoff sim` runs of single benches and from DC
operating points of the whole circuit, made while designing at the corners
named. Their logs were not kept.

Supply rejection of the core
  The tail moved 7% over 1.08 V to 1.32 V. The drain of the K units sat at pg,
  so their Vds followed the supply. The fix is the cascode xmc2 and its bias
  vcascc.

Mirror ratio 22 instead of 16
  The tail sink drew 22 reference currents. This kit's current density depends
  on finger width, and the sink had 20 um fingers against 10 um in the
  reference diode. Every device of the copy chain now keeps one finger width a
  gate node, and tests/test_netlists.py checks it.

vcascn at ss and 105 C
  A single narrow diode gave 0.58 V at tt and 0.75 V at ss and 105 C, because it
  ran far above the tail density. The tail cascode then left the sink no room.
  Two stacked diodes at the tail density track the sink instead.

Cascoded reference diode
  The low-voltage cascode of the reference diode could not saturate, because
  PSP puts Vdsat of a weak-inversion device near 0.15 V at 105 C and the
  reference Vgs is only about 0.27 V. The cascode was removed, and vcascn now
  sets the sink Vds equal to the reference Vds.

Start-up supply current
  The start-up drew 0.515 uA at tt, full-rate, against 0.5 uA. Most of it was
  the pull-up of the kick node. Four 10 um pMOS in series bring it to 0.30 uA
  at tt and 0.45 uA at the fast corner.

Live operating point at the slow corner
  The DC operating point that the start-up and supply benches first used as
  their live reference did not converge at the slow corner, with .nodeset
  hints or without. The reference is now a second transient at the final
  supply whose initial solution holds pg, ng, vcascp, vtail and vcascn near the
  live point (benches/live_hold.spice), after which the circuit settles by
  itself. With the kick removed from a copy, the ramp run still reads 99.999%
  against that reference at mos_slow.

Metal2 area at stacked vias
  The first drawn core failed M2.d, the minimum Metal2 area of 0.144 um^2, at
  32 places in `signoff run signoff/bias_core.toml --only drc,lvs`. A Metal1
  to Metal3 via_stack draws a Metal2 pad of 0.14 um^2 or less, and where no
  Metal2 wire joins it the pad stands alone. The layout script now adds a
  larger Metal2 pad at every such stack.

Start-up branch current at the fast corner
  The start-up still drew 0.45 uA at fast, full-rate, against the 0.25 uA
  budget of the plan. A scratch copy of the branch bench, probing the
  schematic, put 0.26 uA of it in the 1/200 sense copy and 0.17 uA in the kick
  pull-up. The sense copy is now 1/800 of the mirror into a sense diode of half
  the width, the pull-up is four 0.15 um by 20 um pMOS in series, and the
  bypass timer is 1/200 of the mirror into half the capacitor, which keeps its
  delay within 3%. In the same scratch bench a replica of the kick pull-down
  sinks 0.34 uA at the low-power sense level of the slow corner against
  0.057 uA of pull-up, so the start-up never kicks in low-power. The worst of
  the 20 points is 0.180 uA at fast, full-rate, 1 ms ramp, from `signoff sim
  signoff/gondola_bias.toml startup_branch --corner
  tt,mos_slow,mos_fast,slow,fast` on 2026-12-25 with the start-up extracted.
  Its 20 mismatch samples at fast (`--corner fast --samples 20`, full-rate,
  1 us ramp) range from 0.174 uA to 0.187 uA, with a sigma of 0.0033 uA. On
  the start-up with the starved bypass pull-down (below), the same samples
  on commit c96271b read 0.169 uA to 0.180 uA, with a sigma of 0.0028 uA.

Restart after an en toggle at the slow corner
  With the longer pull-up and the retuned cascode generator together, the tail
  was still 5.01% low 5 us after en rose at the slow corner, because the kick
  node now rises over about 3 us and a 2 um kick device charged ng slowly
  while its gate was only partly on. A 4 um xnk1 brings en_toggle to 0.45% at
  slow and keeps the start-up branch at 0.176 uA at fast, from `signoff sim
  signoff/gondola_bias.toml enable` and `startup_branch` at the five corners
  on 2026-12-25.

Replica gm read through the load
  The gm bench of the first circuit read (i1 - i2)/(v1 - v2) through RL, which
  is gm/(1 + gds*RL) and 5.5% below the device's own gm, so the string was
  centred on the wrong figure. The bench now reads the device's own gm, and
  tests/test_differential_gm.py checks its measurement lines on a pair of known
  gm and gds. The string was re-centred, and gain_typ re-taken as 1.509 from
  the gm bench at tt on 2026-12-25.

Held-drain check under mismatch
  Two of the 50 mismatch samples of a first whole run printed no figure,
  because the check compared the held-drain difference, which averages both
  pair devices, with the gm of one device alone. The figure is now the mean of
  both devices, which the difference measures, and the check holds in every
  sample.

Dead-start bench stalled at mos_fast
  The dead-start bench applied its dead state with uic, which also set every
  other node to 0 V, and the transient stalled for over 15 CPU minutes at
  mos_fast. The dead state is now held only for the initial solution, as the
  live reference is. With the kick removed from a copy the bench still reads
  99.96% to 100% (make kickless, 2026-12-25).

Kick held partly on at fs and -40 C
  The crossing run of the gm bench at fs, -40 C and 1.2 V printed no low-power
  figure, because the held-drain check disagreed by 3.8%. The kick node sat
  near 0.3 V in low-power. The sense diode (6 um long) and its mirror (1 um)
  had unequal lengths, and this kit's threshold falls with length, so the
  mirror ratio collapsed when cold. Both are now 1 um long, a mirror of 40.
  The shorter diode then kept the sense node charged after en fell, which held
  the kick back at the next rise (en_toggle read 100% at two corners), so a
  clamp (xnsr) empties the sense node while disabled. The case is kept as a
  row at fs, -40 C, 1.2 V in signoff/skewed.toml, which fails on the old cell
  and passes now (2.002).

Pull-up stack of eight devices
  A pull-up of eight 10 um pMOS in series stopped the enable bench at the fast
  corner with a time step too small at the kick node just after en rose. Four
  20 um devices carry the same current and run cleanly.

Start-up branch current at slow_cold_high
  The crossing at ss, -40 C and 1.32 V with wcs resistors and capacitors drew
  0.286 uA in low-power after a 1 us ramp, against the plan's budget of
  0.25 uA (`signoff sim crossings/crossings.toml startup_branch --corner
  slow_cold_high --samples 0 -j 2`, 2026-12-25). A scratch copy of that run
  with an ammeter on each supply branch of the extracted start-up put the peak
  at 6.2 us, with 0.144 uA in the bypass driver (xpbi and xnbi), 0.104 uA in
  the kick pull-up, 0.032 uA in the timer copy and 0.006 uA in the sense copy.
  In low-power the timer charges dly at half the full-rate current, and the
  kick held dly low until about 2.5 us, so dly passed the driver's switching
  point of 0.52 V just after the window opened at 5.8 us. Both driver devices
  conduct there, and at 1.32 V and -40 C a DC sweep of the driver alone peaks
  at 0.154 uA. On the schematic the same crossing falls at 3.1 us, before the
  window, and after a 1 ms ramp or at full-rate it also ends before the window.

  Two attempts were made. Their figures come from `signoff sim
  signoff/gondola_bias.toml BENCH --corner tt,mos_slow,mos_fast,slow,fast -j 2`
  and the crossing run above, all on 2026-12-25 with the start-up extracted.

  =============================  ===============  ==========================
  Attempt                        slow_cold_high   Five CI corners
  =============================  ===============  ==========================
  xpbi and xnbi at 20 um         0.213 uA         startup_loaded 7.01% at
                                                  mos_fast, failed
  xnbi starved by xnbs (kept)    0.145 uA         every row met
  =============================  ===============  ==========================

  The longer pMOS raised bypass more slowly during the ramp. At mos_fast it
  reached only 0.16 V, so the tail filter was never shorted and the tail with
  two further tails settled through the 40 kOhm resistor. The first cell
  reached only 0.45 V there, because xnbi pulled against xpbi as soon as dly
  began to rise. The longer pair also raised the full-rate figure at
  slow_cold_high from 0.140 uA to 0.204 uA and the worst CI figure to 0.188 uA
  (fast, full-rate, 1 ms ramp). It was not kept.

  The kept cell puts xnbs, a 0.15 um by 1 um copy of the sense diode, under
  xnbi. The pull-down then carries at most one sense current, and none while
  the core is dead, so bypass reaches 1.17 V during the ramp at mos_fast. In
  low-power at slow it falls later, through half the supply at 11.3 us instead
  of 6.4 us at slow_cold_high (scratch copy with xnbs added to the extracted
  netlist). The cell grows to 193.5 um x 18.3 um.

  The kept cell's figures are listed in this table.

  ==========================  ==========  ==================================
  Row                         Worst       Where
  ==========================  ==========  ==================================
  startup_current             0.175 uA    fast, full-rate, 1 ms ramp
  startup_settle              0.98%       mos_fast, low-power, 1 ms ramp
  startup_loaded              0.092%      mos_slow, full-rate
  en_toggle                   0.049%      slow
  dead_start                  0.023%      slow
  range_change                3.22%       slow
  tail_line                   1.04%       mos_fast
  supply_overhead             83.6 uA     tt
  ==========================  ==========  ==================================

  Over the nine crossings the worst start-up branch figure is now 0.164 uA,
  at mos_fast_res_slow in low-power after a 1 us ramp, and slow_cold_high
  reads 0.145 uA (`signoff sim crossings/crossings.toml startup_branch
  --corner slow_cold_high,slow_hot,fast_cold_low,fs_cold,sf_cold -j 2`, then
  the other four crossings with --samples 0, 2026-12-25). `signoff run
  signoff/bias_startup.toml -j 2` passes, with DRC clean, LVS matched and
  startup_cell_settle at 0.043% (slow, full-rate). Mismatch samples of the
  start-up branch were not run on the kept cell.

The failures below were met while the unit moved to the link's device length
(section 12). Their figures come from `signoff sim` runs of single benches on
2026-12-25 and 2026-12-26, whose logs were not kept unless a run is named.

Core mirror too wide or too narrow for its cascodes
  With the unit current 2.6 times that of the first design, the core mirror
  at 108 um a side left the cascode xpc2 at -67 mV of Vds - Vdsat hot, and at
  72 um a side it left the wide-branch cascode xmc2 at -65 mV (make margins on
  the schematic). The mirror's Vsg sets the room of both stacks, so it was
  sized between the two, ten 9 um fingers a side at 2 um.

vcascn diodes off the sink's density
  The two vcascn diodes, carried over at their old width while the sink's
  density changed, put the sink's Vds above the reference diode's, and the
  tail cascode xntc read -57 mV in make margins at mos_slow, 105 C, 1.08 V.
  They are now 7.9 um wide, at the sink's own density for one mirror finger.

Second sink of the bandwidth bench at the old size
  The bandwidth bench's second stage was first given a sink typed at the old
  640 um width. tests/test_netlists.py, which compares that sink with the
  sink of bias_tail device by device, failed on it, and it was retyped.

Step rise time without a time grid
  The first bandwidth runs read the 10% to 90% rise from the transient's own
  points, which lie up to the 5 ns print step apart after the 20 us of start,
  and the gain-bandwidth read 11.8% high. A pulse source on no other node now
  sets a breakpoint every t_grid (10 ps) for 20 ns after the step, and its
  figure agrees with that of a 2.5 ps grid to 0.03% at tt.

K read at a fixed share of the unit current
  The first refit of the model read K with the wide branch's drain set by a
  copy of the vcascc diodes at a fixed share of the unit current, which no
  longer matched the circuit once the unit and the vcascc branch changed, and
  the model stood about 2% from the transistors. The core deck now makes pg
  and vcascc from the circuit's own cells at the wide-branch current. That
  copy loop has a zero-current state of its own, as the core has, so the copy
  carries at least a tenth of the unit current.

Wide branch leaking in the model's tail deck
  The tail deck turns the copy core's wide branch off to feed its pg diode
  from a current source, but vcascc at 0 V did not do so: xmc2 at zero
  gate-source voltage leaks about a tenth of a low-power current at 105 C.
  The K units' source is now raised to vdd as well.

Mismatch of the 0.5 um unit
  The unit was first taken at 9.2 um / 0.5 um, on a schematic run of 50
  samples that read 1.48%. The gm_mismatch row of the whole sign-off run on
  that design, with the core extracted, read 1.72% on its own 50 samples
  (section 12), above the 1.5% aim. Extraction splits every drawn device into
  single fingers, so the kit draws each finger's mismatch separately and the
  50 samples differ from the schematic's, while the statistics stay the same.
  The two estimates show the spread of a 50-sample sigma, and 0.5 um sits at
  the aim with none to spare. The unit moved to 10 um / 0.55 um, the next
  length tried, which read 1.36% on the schematic and 1.33% extracted. With
  all five cells extracted the kit also draws the tail's and the cascode
  generator's fingers one by one, and run R15 read 1.41% on the row's 50
  samples, within the aim. After the quarter-rate change run R18 reads 1.59%
  on the same row, above the aim and within the 2% limit. Schematic runs
  of 50 samples made while that change was designed read 1.37% to 1.54%.
  The change left the K:1 units, which dominate the sigma, as they were, so
  the rise is taken as the spread of a 50-sample estimate; it was not
  investigated further. Run R26, after the start-up's sense diode was
  redrawn, reads 1.34% on the same seeds, since every device after the
  start-up in the netlist takes other draws from them (section 3).

Further tails of the start-up bench at the old sink size
  The review of this change found that benches/startup.sp still gives its
  two further tails the 640 um sink of the 2 um design, while bias_tail's
  sink is now 480 um. The netlist test that keeps the bandwidth bench's
  second sink a copy of bias_tail's covers only that bench. The heavier load
  still settled (startup_loaded at most 0.083% in run R11), but the bench did
  not load vtail as the datasheet states. The further tails are now 480 um
  copies of the sink, and the netlist test compares the further tails of both
  benches with bias_tail's sink.

A planted fault that no longer applied
  tests/faults/string_mistyped.patch changes one line of layout/bias_core.py,
  and its context lines included the script's own write call. When the five
  scripts moved their shared code into layout/drawing.py (commit ebcd940),
  that context changed and the patch stopped applying, so any sign-off of
  the commits from ebcd940 to e5c6626 would have failed the string fault's
  three entries at its build. It was found by `git apply --check` on every
  patch of tests/faults/ before run R15. The patch is now anchored on the
  drawing module's write call (commit 45e0964), all six patches apply, and
  R15 caught all eight fault entries.

Kick held on in quarter-rate at mos_fast, -40 C
  The first quarter-rate runs read gm 1.8% high at mos_fast, -40 C and
  1.32 V, and a probe of the schematic showed the kick node at 0.53 V with
  the core running. The sense diode xnsd is one 0.15 um finger and the kick
  pull-down xnsi was one 6 um finger, so the 40:1 mirror between them was far
  from 40 at low current, where this kit's narrow and wide devices differ in
  threshold. xnsi is now fingers of the sense diode's own width, and
  benches/kick_release.sp measures by the pins at which share of the live
  mirror current the kick lets go (section 13).

Kick pull-up at 30 um
  To lower the kick's release point the four 20 um pull-up pMOS were first
  lengthened to 30 um. Transients of the gm bench then stopped with
  'timestep too small' in one of 27 corner runs, and a dump of every node
  before the stop showed an inner node of the chain at -3.7 V. The pull-up is
  now six 20 um devices, the same 120 um of channel.

Re-arm pull-downs on the timer capacitor
  The first re-arm pulled dly down directly through two series nMOS a pin
  edge. The en_toggle bench then stopped with 'timestep too small' at the en
  edge at mos_fast and fast, and moving those eight devices off dly removed
  the stop. They now form the pull-down of a static AOI gate with its
  complementary pull-up, and one nMOS driven by its inverter empties dly.
  With the AOI gate the stop remained at fast. en, range and quarter each run
  from their pins to two blocks, so the top level got 15 fF of estimated wire
  load on each, as its other inter-block nets have, and the bench then ran at
  every corner. The wire-load entry below shows that the loads cure the
  same stop on the schematic.

Boost re-armed by the kick
  The first vref boost was re-armed by the kick as well as by en. At slow,
  quarter-rate, the kick lets go only about 3 us after the supply passes
  1.08 V, while vtail is already charged by then, so the boost started late
  and pushed the tail to 1.6 times its final value (2.39% at the window's
  start, against 0.19% on the first cut without a boost). The boost timer
  now integrates the mirror current from the start, as the filter's charge
  does, and only en re-arms it.

Quarter-rate change missing from the line bench's print
  `make curves` first stopped because benches/line.sp computed
  change_quarter_rate_pct but did not print it, and doc/curves.py reads every
  range's change from the log. The bench now prints it; the row's own figure,
  tail_change_quarter_pct, was printed all along.

Ramp starts of the gm bench
  With the quarter-rate section added to benches/gm.sp, its start from the
  supply ramp stopped with 'timestep too small' in three of 82 runs at the
  50 ns step cap, always within the first 1.2 us and always in that
  transient. That transient got a 10 ns cap, all 82 runs (27 corner points,
  5 corners and 50 mismatch samples) then completed on the schematic, and
  the corner and ratio rows read the same figures as before, to the last
  printed digit. `make crossings` later stopped the same way in the
  full-rate start of two of its 81 gm runs (fs, -40 C, 1.32 V, at 1.29 us)
  with every cell extracted, so all three ramp starts of the bench kept the
  10 ns cap until the bench was made cheaper (section 11).

  The cause was then looked for on commit a834b79 on 2026-12-26, with the
  three ramp starts set back to 50 ns, in decks cut from `signoff sim` runs
  and rerun by ngspice. Three of 100 schematic runs stopped (mos_fast,
  -40 C, 1.32 V at 0.813 us and mismatch samples 6 and 46 at tt near
  1.165 us, all in the quarter-rate start), and the extracted fs deck at
  1.294 us, each with node en named and a step of delmin/8. Node dumps up
  to each stop show the inner nodes of the kick pull-up chain in
  bias_startup (six 0.15 um x 20 um pMOS in series) dipping one after
  another to between -1.1 V and -1.9 V while the supply rises, and snapping
  back within a step or two. The same dips are there at 10 ns, where the
  finer step follows them. They come from the quasi-static charge of the
  long devices: the kit's non-quasi-static card (rfmode = 1) on the six
  devices shrinks them to -0.5 V and lets every stopping deck through, but
  it also changes a fringe capacitance, so it was not taken as a fix. The
  solver does not cure it: itl4 = 50 or 100 and gmin = 1e-10 stop at the
  same instant, rshunt = 1e12 moves the stop to another transient, and
  rshunt = 1e9 runs through but lowers gm by 0.80% at fs. A stop is
  decided by attoampere differences (a hold source given as 1.284178 V
  instead of 1.28418 V, behind 1 TOhm, lets one deck through), which is why
  removing parts or saving more vectors moved it.

  The ramp starts of the gm bench and of both start-up decks therefore take
  a breakpoint every 10 ns over the first 2 us, from a pulse source on a
  node of its own (benches/ramp_grid.spice), and a coarser cap after that.
  On the four stopping decks this runs through with the figures of the
  10 ns cap, and over the five corners with their sweep points and 50
  samples no run stopped. The grid works round the dips in the benches;
  the chain itself is unchanged, and a later change to the pull-up must
  rerun these decks.

Operating points in place of held starts
  The first cut of the cheaper benches took every live point from an
  operating point guided by node sets. The start-up deck's operating point
  gave NaN on every node, because its further tails are m = 0 copies when
  further = 0, and the gm and enable decks failed at mos_slow and slow,
  -40 C, where gmin stepping, source stepping and ngspice's transient
  fallback all gave up, even from node sets read off a settled transient.
  Every live point is a held start again, with its step let grow to 50 ns
  (section 11).

Coarser steps of the start-up decks
  ramp/5000 on the 1 ms ramps stopped with 'timestep too small' at
  0.532 ms (mos_slow, low-power, node en), and a 50 ns step after the grid
  on the 1 us ramps lowered the settling figure at slow, quarter-rate, with
  two further tails by 0.011 points, because the window's first time point
  fell up to 50 ns late and the step was too coarse for the tail there. The
  1 ms ramps keep ramp/10000, the 1 us ramps take 20 ns, and a breakpoint
  sets a time point at the start of the window (section 11).

Wire loads on en, range and quarter
  The 15 fF estimated loads on en, range and quarter stay in the top level,
  since each pin runs to two blocks as the other inter-block nets do. In
  runs of 2026-12-26 on commit a834b79 with the cells extracted,
  benches/enable.sp at mos_fast and fast completes with
  and without them (en_toggle 0.0022991% against 0.0023218% at mos_fast,
  0.00067278% both ways at fast). On the schematic it stops at fast without
  them, at the rising edge of en (40.0003 us, node en, no node outside the
  rails), and completes with them. Without a load en carries only gate
  capacitance and follows its 1 ns source edge through 1 kOhm with almost no
  lag, and the 15 fF give it a 15 ps time constant. The extracted cells put
  about 16 fF of their own on en, which was not tested as the reason that
  the extracted runs complete. So the loads did cure the schematic stop, and
  the rows, which run extracted, do not need them at this commit.

Kick held on under mismatch at ss, -40 C, 1.32 V
  In quarter-rate at slow transistors, typical passives, -40 C and 1.32 V the
  start-up did not turn itself off in some parts. The rows of
  crossings/startup_crossing.toml over 40 fixed-seed samples with the cells
  extracted (`signoff sim crossings/startup_crossing.toml startup_branch startup
  --samples 40`, the command of `make startup_mismatch`, with the circuits and
  benches of commit ab555b2) read a start-up branch current of 0.086 uA to
  102.93 uA: samples 7, 27, 34 and 39 missed 0.5 uA with 8.07, 2.25, 20.72 and
  102.93 uA, and sample 39's kick never let go. Its settling figure was met
  (0.011% to 0.358%), because a stuck part's held start lands in the same
  stuck state, so the branch current is the row that catches it.

  The sense diode xnsd was one 0.15 um x 1 um device against the 60 of its
  copies in xnsi, in weak inversion at about 2.3 nA, where a threshold offset
  moves the current ratio by exp(dVt/(n Ut)). The kit's 3.9 mV um gives 10 mV
  on that device, about 0.39 in the ratio's logarithm with n Ut near 26 mV at
  -40 C, while the nominal kick let go at 0.54 of the live mirror current
  there (0.60 with worst-case passives), a margin of only 0.62 in the
  logarithm. In 40 samples of benches/kick_release.sp (its sweep of commit
  d7e8583) at the same point on the schematic, 32 let go at 0.26 to 0.76 of
  the live mirror current (sigma 0.26 in the logarithm of those 32), and the
  other eight gave no share: one never let go, two stopped and five let go too
  near the live point for the bench's fine sweep. Raising the sense current
  instead costs supply: it is about 58 nA at fast, full-rate, so eight times
  as much would have added about 0.4 uA to the 0.2 uA that the start-up draws
  there, against the 0.5 uA row.

  The sense diode is now four 0.15 um x 2 um units in series and the kick
  mirror 30 such units in parallel, a ratio of 120 at the same sense current:
  the threshold offset comes from 4 and 30 units of 0.3 um^2, and the kick
  lets go at about half the old share. On commit d7e8583 `make
  startup_mismatch` reads 0.092 uA to 0.100 uA of start-up branch current and
  settling within 0.071% in all 40 samples, and `make kick_margin` reads a
  share of at most 0.317 on nominal devices over every crossing of 1.08 V and
  1.32 V with -40 C and 105 C at the five corners in every range, and at most
  0.399 under 20 samples at each quarter-rate crossing (slow, -40 C, 1.32 V,
  where the sigma is 0.19 in the logarithm and the geometric mean 0.30).
  crossings/startup_crossing.toml holds the plan's 0.5 under mismatch at ss,
  -40 C, 1.32 V (row kick_release_crossing_quarter: 0.191 to 0.362 over 20
  samples in run R26; section 11 gives why it left CI). The first cut was
  eight 0.15 um x 1 um units in series against 15 in parallel. Its enable
  bench stopped with 'timestep too small' at mos_fast just after en rose, on
  the schematic and extracted, and a copy of the deck with the eight units
  replaced by one 0.15 um x 8 um device or by four 2 um units ran through, so
  the units are 2 um long and the diode has three inner nodes instead of
  seven. xnbs, which starves the bypass driver, is one 0.15 um x 8 um device
  at the diode's W/L. The start-up now holds more devices, so under the
  same fixed seeds every device after it in the netlist (the cascode
  generator, the range switch, the tail and the bench pair) takes other
  draws: in run R26 the two sigma rows read 1.34% and 1.86% against 1.59%
  and 2.38% in R18, two 50-part samples of one spread.

  Under mismatch the kick release bench also failed to converge: every point
  of its pg sweep solved the whole circuit again by ngspice's transient
  fallback. On the first cut's schematic 40 samples gave 14 shares: the
  fallback gave up in 22 and four fine sweeps missed their crossing. The whole
  circuit now has a supply of its own that is switched off once its live nodes
  are read, so the sweep solves the copies alone, and the sweep runs to 0.1 V
  below the supply, since 0.3 V above the live pg did not reach the release in
  full-rate at 105 C. On the old circuit at ss, -40 C, 1.32 V the share read
  0.53626 against 0.53715 before (schematic). `make kick_margin` then lost one
  of its 584 runs (mos_slow, -40 C, 1.08 V, quarter-rate, sample 8): the kick
  switched within a millivolt near the top of a 10 mV step of the coarse
  sweep, the reading between the coarse points put the crossing 5 mV lower,
  and the fine sweep of +-5 mV around it ended short. The fine sweep now
  covers the coarse step itself (commit b73af1e); that sample reads 0.153,
  the five corners of kick_release_quarter the same to four digits, and
  slow, -40 C, 1.32 V 0.31773 against 0.31713. `make startup_mismatch` on
  commit ca3a1ed still found no share in samples 22 and 36 of its 40 (the
  other 38 read 0.191 to 0.362). In sample 22 the coarse sweep, run on from
  the live pg, reads ln(kick/mirror) = -5.42 at 0.9133 V and +5.29 at
  0.9233 V, but the fine sweep's first point at 0.9133 V, solved from a
  fresh operating point, reads +5.90 with the kick on, and its next points
  stay above the 1% level, so the reading finds no crossing. Running the
  fine sweep on from the live pg as the coarse one does is the next mend of
  the bench; it was not made, because CI could not be run again on it in
  this session. It stands in signoff/pending.

Further tails at m = 0 under mismatch
  The start-up bench's further stage tails were kit devices with m =
  further, so further = 0 left them out on nominal devices. Under the kit's
  mismatch models every sample then stopped with 'unknown parameter (inf)'
  (ss, -40 C, 1.32 V, 2026-12-26). The tails now stand inside .if (further
  > 0); with further = 2 the figures are unchanged, and with further = 0 at
  tt, quarter-rate, the settling figure moved from 0.020849% to 0.020992%
  (commit ab555b2).

Kick mirror in one row of fingers
  The first drawing of the redrawn sense put xnsi's 30 fingers of
  0.15 um x 2 um in one row. Its gate riser then came within 0.21 um of the
  drain strap (Metal2 M2.b, one error), and the cell grew to 440 um. The
  fingers now stand in three rows of ten as the old 60 stood in four, the
  gate bar above the top row, and the cell is 391.2 um wide, DRC clean
  (commit d7e8583).

4. Saturation margins
=====================

The plan asks for 50 mV of Vds - Vdsat on every core and tail device at 1.08 V,
hot and cold, on ss and ff. `make margins` prints them from the schematic (PSP's
vsat) in both ranges at the five corners, -40 C and 105 C, 1.08 V and 1.32 V.

The diode-side pMOS stack (xp2 under xpc2) has a fixed room. Its two Vsd add up
to Vsg of xp2, so the sum of the two margins is Vsg - Vdsat(xp2) - Vdsat(xpc2),
which is close to the magnitude of Vt less the weak-inversion floor of Vdsat(xpc2) and shrinks
as the threshold falls hot. At ff and 105 C that room is about 80 mV at full-rate
and 42 mV in low-power with the mirror at L = 2 um, so both devices can never
hold 50 mV there. The triode device of the vcascp replica sets Vsd of xp2, so
its width only moves margin between xp2 (short when cold) and xpc2 (short when
hot). Three attempts were recorded with `signoff sim ... margins --schematic`
on 2026-12-25:

===================================  =================  ==================
Attempt                              xp2, worst         xpc2, worst
===================================  =================  ==================
First cut, triode 2.8 um             40 mV (slow cold)  -79 mV (fast hot)
Mirror and its copies at L = 4 um    23 mV (slow cold)  +20 mV (fast hot)
Triode 4.6 um, L = 2 um (adopted)    10 mV (slow cold)  +2.7 mV (mos_fast)
===================================  =================  ==================

The longer mirror gained about 40 mV of room hot but still left 74 mV in
low-power at ff and 105 C, took about 100 mV from the wide-branch cascode, and
would have changed every copy of the mirror. It was not adopted. The adopted
width keeps both devices in saturation at every point. The nMOS stack of the
wide branch (xm2 under xmc2) shares vdd - Vsg(xp2) - I*R in the same way, and
the vcascc diode (3.5 um) was set for the best split. In `make margins` on
commit a0f9601, with the final start-up, xpc2 reads +2.4 mV at mos_fast,
105 C, 1.32 V, xm2a -18 mV at mos_fast, 105 C, 1.08 V and xmc2 -11 mV at
mos_slow, 105 C, 1.08 V. The tail diode and sink read -23 mV and -7 mV at
mos_fast hot, where PSP puts Vdsat of a
weak-inversion device above its own Vgs, and the sink runs at the reference's
Vds by design. Every row is met at those points, and the budget stands in
signoff/pending as missed.

On the 0.55 um unit the mirror and its copies were resized (section 12), and
`make margins` on commit ca185ae gives the worst margin of each device below,
over both ranges, the five corners, -40 C and 105 C, and 1.08 V and 1.32 V, on
the schematic. Every row of the specification is met at those points in run
R10. The same run on commit ddbc31f, with the 0.5 um unit, was within 5.5 mV
of these figures for the seven devices read from it (xntc, xmc2, xm2a, xnr,
xpc2, xp2 and xnt).

======  =========  =====================================
Device  Worst      Where
======  =========  =====================================
xntc    -42.4 mV   mos_slow, 105 C, 1.08 V, full-rate
xmc2    -18.2 mV   mos_slow, 105 C, 1.08 V, full-rate
xm2a    -15.5 mV   mos_fast, 105 C, 1.08 V, low-power
xnr     -12.2 mV   mos_fast, 105 C, 1.08 V, low-power
xpc2    -6.7 mV    mos_fast, 105 C, 1.32 V, low-power
xp2     +10.8 mV   slow, -40 C, 1.08 V, low-power
xp1     +11.5 mV   slow, -40 C, 1.08 V, low-power
xpr     +11.8 mV   slow, -40 C, 1.08 V, low-power
xnt     +13.4 mV   mos_fast, 105 C, 1.08 V, low-power
xm1     +76.8 mV   mos_fast, 105 C, 1.08 V, low-power
xpc1    +202.6 mV  mos_slow, 105 C, 1.08 V, full-rate
xprc    +349.4 mV  mos_slow, 105 C, 1.08 V, full-rate
======  =========  =====================================

The tail cascode xntc is the largest miss. The vcascn diodes hold the sink's
Vds at the reference diode's, so the cascode's room is vcascn less that Vds
and less its own Vgs, which at mos_slow, 105 C and 1.08 V leaves it 42 mV
short of the budget while it still conducts the tail (tail_line and the gm
rows are met there). The cascode and the vcascn diodes were not resized on the
0.55 um unit.

5. Range switch
===============

The range switch meets the on-resistance budget with room, at 15 Ohm or 0.25%
of the grounded part at ss, 105 C and 1.08 V. It leaks 63 nA at ff, 105 C and
1.32 V, 0.8% of the low-power branch. At minimum length the ratio of leakage to
on-conductance is fixed by the device, so a width that meets 1% on-resistance
leaks at least about 0.19%. The leakage budget is therefore 1% of the
low-power branch with gm_ratio met at the fast corners, where it reads 1.995
(mos_fast) and 2.002 (fast) in R2. Both switch figures come from DC operating
points of the switch alone at 10 mV (on) and 50 mV (off), made on the first
cut, and the switch is unchanged since.

A kick device of W/L 0.0025, tried on a patched copy with `signoff sim` of the
start-up bench, still starts the core within 0.3% at mos_slow, because the kick
into ng also turns on the sink of the vcascp branch. The planted start-up fault
is therefore the pull-up typed at a tenth of its length.

6. Layout
=========

All five leaf cells are drawn, each by one klayout.db script in layout/ that
places the kit's PCells at explicit coordinates and wires them on Metal1 to
Metal3 (the start-up's timer capacitor and the tail's filter capacitors also
need Metal5 and TopMetal1 straps to their plates). The scripts share the small
module layout/drawing.py for the kit's layer map (which layout/rules.py reads
too), the layout, via stacks, boxes, gate bars and labels. `make layout`
writes build/gds/, which is never committed. Every bench of
signoff/gondola_bias.toml simulates all five cells from their extracted
netlists (capacitance only), so signoff no longer labels any row as met on the
schematic. Each cell has its own analog configuration with DRC, LVS, its own
rows on the extracted cell and one planted fault: a drawing error that LVS
catches, and in bias_startup the pull-up typed at a tenth of its length.

The drawn cells are listed in this table, with the sizes that `make plots`
prints from the GDS of commit 538f3fa, after quarter-rate was added, and for
bias_startup from that of commit d7e8583, after its sense diode was redrawn.

============  ===================  =============  ================================
Cell          Size                 Area           Matching
============  ===================  =============  ================================
bias_core     99.8 um x 50.8 um    5070 um^2      5 x 5 array, ABBA mirror, string
bias_startup  391.2 um x 27.9 um   10935 um^2     kick mirror by its diode
bias_cascode  31.8 um x 34.1 um    1084 um^2      copies at the copied fingers
bias_range    27.9 um x 11.1 um    309 um^2       none needed
bias_tail     131.9 um x 155.0 um  20448 um^2     sink and diode in one row
============  ===================  =============  ================================

The K:1 array is a 5 x 5 grid of 10 um / 0.55 um units, two 5 um fingers
each, at a 3.2 um by 6.2 um pitch. The nine real units sit in the middle
3 x 3 with xm1 at the centre, and a ring of 16 dummy units with gate, source
and drain at vss surrounds them. Every unit is its own island with its
sources outside and its drain between its fingers, so each sees the same
surroundings. All units carry the same Metal1 and Metal2, and only the Via2
positions onto the Metal3 columns (vss, ng, src, m2d) differ. The pMOS mirror
is a dummy, ten two-finger groups in the order ABBAABBAAB and a dummy in one
n-well, abutted so that they share their end diffusions. With five groups a
side no order gives the two devices one centroid, so the centroids of xp1 and
xp2 lie 0.95 um apart about the middle of the mirror. The cascodes xpc1 and
xpc2 are two islands placed symmetrically beside it, and the wide-branch
cascode xmc2 is a 16-finger island of its own. The string was thirteen 2 um
by 2.635 um rppd segments at a 3 um pitch, the upper five in the odd slots and
the grounded six in the even slots so that both parts centre on the middle
slot, with a dummy segment at each end. Since quarter-rate it is one row of
25 slots at a 2.9 um pitch, with the five, six and thirteen segments of
2.605 um interleaved about a dummy in the middle slot (section 13). Extracted gm and ratio at tt equal
the schematic's to six digits: 2.002513 mS and 2.026063 extracted in run R10,
2.002512 mS and 2.026063 on the schematic (`signoff sim
signoff/gondola_bias.toml gm --corner tt --samples 0 --schematic`,
2026-12-26, on commit ac55c63). With all five cells extracted, run R15 reads
2.002515 mS and 2.026062.

bias_core's own configuration passes with DRC clean and LVS matched, its
range ratio at 2.026 (tt), 2.009 (slow) and 2.024 (fast), and the open-unit
fault caught by LVS. When the unit moved from 9.2 um / 0.5 um to
10 um / 0.55 um, the layout script needed only its unit width and length, the
array's vertical pitch (5.8 um to 6.2 um) and the segment length changed. The
vertical pitch has since been written as half the unit width plus 1.2 um, so it
follows the unit; the drawn core is the same shape for shape (KLayout's
LayoutDiff of the GDS before and after).

bias_tail's sink and reference diode share one row of 54 equal fingers of
10 um / 2 um: an all-vss dummy at each end, 48 sink fingers and the diode's
four fingers as two pairs around their own vref drain columns, 14 and 40,
which mirror about the middle of the row. Both devices therefore centre on the
row's middle, and their 12:1 ratio sets the delivered current. The sink
cascode is a second row of 48 fingers of 10 um / 1 um above the left half of
the sink, joined to it by eight 1.5 um Metal2 risers, and the nt1 and tail
straps are 1.6 um of Metal2. The pMOS copy xpr and its cascode xprc are drawn
like the core's mirror and cascodes (9 um fingers, the same orientation,
gates to a bar on top) with a dummy finger on vdd at each side of xpr, in an
n-well of their own beside the cascode row. The four cap_cmim form a 2 x 2
block above the rows, the 0.5 um x 76 um rppd runs up its right side, and
xbyp and xnen sit under the vtail drop from the block. A first placement put
the device rows in a strip beside the cap block and took 262.9 um x 124.8 um
(32,812 um^2); with the rows under the block the cell is 131.9 um x 155.0 um.

bias_cascode places its pMOS devices in one n-well and its nMOS below, every
copy at the finger width and length of the device that it copies (xnq as one
5 um / 0.55 um finger of the unit, xpda, xpqc and xpcc in 9 um / 0.5 um
fingers like the core's pMOS cascodes, xpq and xpc as one 9 um / 2 um mirror
finger, xndc in 12 um / 1 um fingers like xmc2), all at the core's
orientation. bias_range was one switch of twelve 5 um / 0.13 um fingers. A
run of its configuration with parasitics = "rc" in a scratch copy
(2026-12-26, not kept) read the ratio about 0.05% below the capacitance-only
figure, about 0.5 Ohm of strap. Since quarter-rate it holds the two switches
of 5 um fingers side by side, each with its own drain strap, and the decode
as one row of single fingers drawn like the start-up's, with the shared
finger drawing of layout/drawing.py.

layout/rules.py measures LU.b and the wide-metal spacing of the kit on all
five cells, and CI fails on any violation (make rules). Its tests build shapes in
memory on both sides of every bound. On a comparison layout run through the
kit's own DRC deck (run_drc.py on one thread, 2026-12-25, the layout not
kept), two cases were missed by that deck and caught by the script: an N+ strip that starts 4 um from a tie and ends 39 um away (the deck
passes any N+ area that touches the grown tie region), and two 0.31 um Metal1
lines facing each other at 0.21 um. The drawn cells have no violation in
either.

7. Corner crossings
===================

`make crossings` runs each block's shortest bench once, outside CI, at the
crossings that the ranges allow: slow at 105 C and 1.08 V, slow at -40 C and
1.32 V, fast at -40 C and 1.08 V, sf and fs at 1.08 V hot and cold, and the MOS
corners against the opposite resistor corner. The corners are in
crossings/crossings.toml. The gm bench serves the core and the range switch,
the start-up and start-up branch benches the start-up, the line bench the tail,
and the margins bench the cascode generator. Since quarter-rate the range
change and kick release benches run there too, and every bench that has
quarter-rate rows runs them. The first runs, of 2026-12-25 on the 2 um unit,
found two failures, both mended and described below. The tables give `make
crossings` of 2026-12-26 on commit b7abedf, with quarter-rate added and the
drawn cells extracted (the margins bench on the schematic); its gm bench was
rerun from crossings/crossings.toml on the same commit after two of its
runs stopped (section 3), and all 90 completed. The start, start-up branch
and kick columns come from the start-up, start-up branch and kick release
benches of `make crossings` rerun alone on commit d7e8583, after the sense
diode was redrawn (`signoff sim crossings/crossings.toml startup
startup_branch kick_release` at the nine crossings, 2026-12-27); the other
benches were not rerun.

==================  =========  =========  ===========  ==========  ==========  ====================
Crossing            gm, mS     Ratio      gain_rel     Line, %     Start, %    Start-up branch, uA
==================  =========  =========  ===========  ==========  ==========  ====================
slow_hot            1.772      2.028      0.982        2.00        0.10        0.060
slow_cold_high      1.866      2.001      1.023        1.86        1.77        0.125
fast_cold_low       2.229      2.001      1.003        1.47        0.02        0.115
sf_hot              1.929      2.026      0.974        1.89        0.08        0.097
sf_cold             2.015      2.004      1.008        1.77        0.07        0.122
fs_hot              1.941      2.014      0.976        1.70        0.03        0.084
fs_cold             2.035      2.000      1.015        1.57        0.05        0.097
mos_slow_res_fast   2.179      2.012      0.987        2.02        0.06        0.103
mos_fast_res_slow   1.818      2.005      0.997        1.52        1.45        0.192
==================  =========  =========  ===========  ==========  ==========  ====================

Full-rate gm follows the resistor corner, as a constant-gm loop must, and the
12% row binds only at the MOS corners with typical resistors. Every crossing
keeps the ratio within 2.000 to 2.028 and the gain within 2.6% of typical.
The start column is the worst tail settling after a 1 us or 1 ms ramp, in both
ranges and with two further tails, and the start-up branch column the worst
branch current, at that crossing. `make crossings` exits with an error on
this run, because the gm bench prints gm_full_rate_typical and
gm_full_rate_corners, whose limits hold at tt and at the MOS corners with
typical resistors, as missed at the resistor crossings: fast_cold_low reads
2.229 mS at its own point and 2.2410 mS at -40 C and 1.32 V in the sweep. No
row of the specification is judged at those crossings.

The quarter-rate figures of the same run are given in this table. The start
column is the worst of the quarter-rate settling rows, the kick column the
mirror share at which the kick lets go, and the range change column the worst
of the six changes.

==================  =========  =========  ==========  ==========  ====================  ==========  ============
Crossing            gm, mS     Ratio      Line, %     Start, %    Start-up branch, uA   Kick        Range
                                                                                                    change, %
==================  =========  =========  ==========  ==========  ====================  ==========  ============
slow_hot            0.4431     4.000      1.14        0.02        0.055                 0.071       0.023
slow_cold_high      0.4770     3.912      1.06        0.93        0.093                 0.317       0.028
fast_cold_low       0.5663     3.936      0.80        0.07        0.109                 0.025       0.049
sf_hot              0.4827     3.996      1.09        0.03        0.088                 0.033       0.022
sf_cold             0.5122     3.934      0.96        0.07        0.091                 0.052       0.048
fs_hot              0.4930     3.937      1.29        0.05        0.072                 0.035       0.039
fs_cold             0.5174     3.934      0.88        0.05        0.070                 0.126       0.032
mos_slow_res_fast   0.5527     3.943      1.06        0.06        0.065                 0.155       0.030
mos_fast_res_slow   0.4737     3.837      1.57        1.45        0.169                 0.097       0.091
==================  =========  =========  ==========  ==========  ====================  ==========  ============

Quarter-rate gm follows the resistor corner as full-rate does, and the
quarter-rate corner row reads 0.5702 mS at fast_cold_low, -40 C and 1.32 V,
above its 0.56 mS, at a resistor crossing where the row is not judged. The
ratio stays within 3.837 to 4.000. The kick lets go at 0.025 to 0.317 of the
live mirror current, the largest at slow_cold_high, against the plan's 0.5.
With the single sense diode of commit b7abedf it let go there at 0.603, and
under mismatch some parts at that crossing kept it on (section 3). `make
kick_margin` reads the share at every crossing of supply and temperature at
the five corners, under mismatch too (section 3).

The margins bench finds the hot shortfall of section 4 at the crossings too.
The worst device figure is -16.4 mV in low-power at mos_fast_res_slow and
-11.3 mV in full-rate at slow_hot; the other crossings keep every device
above -1.4 mV.

The first failure was the kick held partly on at fs, -40 C and 1.2 V (section
3). The second was tail_line at 3.79% in low-power at sf_hot. The line bench
held en and range at the corner supply while vdd swept up, so at 1.32 V the en
pull-up of the core (a minimum-length pMOS) saw 0.24 V of Vsg and leaked 213 nA
into pg. en and range are logic levels of the supply they are used with, so the
bench now sweeps them with vdd, and the README states that their high level
is vdd. The row then read 0.98% there on the 2 um unit, and at most 1.10% at
any crossing.

8. Kit checks
=============

Two facts of the kit were confirmed by hand runs at the typical corner. The
operating point of the unit device xm1 reports as = 4.08 um^2 and ps = 25.4 um
with as and ad left at zero in the netlist, so the kit's MOS compute their own
junction areas. A lone rppd of 0.5 um by 76 um in a .noise run gives
25.3 nV/rtHz at 1 MHz, against 25.7 nV/rtHz for 4kTR of 40 kOhm, so the
resistor model makes thermal noise and the tail noise figure includes it.

9. Start-up at long supply ramps
================================

CI runs the start-up and start-up branch benches with supply ramps of 1 us
and 1 ms. A 10 ms ramp is too long for CI, so `make ramps` runs it outside CI
at the slow and fast corners in every range, and at tt in full-rate together
with the 1 us and 1 ms ramps, all with the drawn cells extracted. The
specification limits are 5% for settle_pct and 0.5 uA for the start-up branch
current.

ngspice caps the time step at the print step for a whole transient, and a
10 ms ramp at 10 ns took 24 minutes a run. Both benches therefore print at
ramp/1e5 for ramps beyond 1 ms, and both take a maximum step that follows the
ramp (section 11). An earlier table of this section, made on the 2 um unit
before the maximum step, read at most 0.96% and 0.175 uA.

The results of `make ramps` on 2026-12-26, on commit b7abedf with
quarter-rate added and all five cells extracted, are given in this table.
The quarter-rate rows of the configuration keep quarter high, so the runs at
full_rate = 0 cover quarter-rate as well as low-power, and the runs at
full_rate = 1 cover full-rate with quarter low and high. The Makefile's copy
of the tt waveforms then found two runs for each ramp and stopped, so the
plot was drawn by hand from the quarter-low runs with the Makefile's
arguments; the tt runs of the target now hold quarter low. `make ramps` was
not rerun after the sense diode was redrawn (commit d7e8583), so the table
holds the single sense diode's figures.

======  =========================  ======  ===============  ===================  ======
Corner  Range                      Ramp    settle_pct, %    Start-up branch, uA  Result
======  =========================  ======  ===============  ===================  ======
slow    full-rate                  10 ms   0.0000055        0.059                pass
slow    full-rate, quarter high    10 ms   0.0000057        0.059                pass
slow    low-power                  10 ms   0.0000018        0.044                pass
slow    quarter-rate               10 ms   0.0000031        0.040                pass
fast    full-rate                  10 ms   1.60             0.206                pass
fast    full-rate, quarter high    10 ms   1.60             0.229                pass
fast    low-power                  10 ms   1.23             0.141                pass
fast    quarter-rate               10 ms   1.36             0.148                pass
tt      full-rate                  1 us    0.0034           0.091                pass
tt      full-rate                  1 ms    0.89             0.092                pass
tt      full-rate                  10 ms   0.93             0.091                pass
======  =========================  ======  ===============  ===================  ======

The slow corner runs at 1.08 V, so vdd passes 1.08 V only at the end of the
ramp and the settling window covers the last 20 us of a circuit that has long
started. doc/plots/startup_ramps.png shows the tail current and vdd of the tt
runs, drawn by doc/startup_ramps.py. Read from those waveforms, the tail
reaches 90% of its final 333.6 uA at 0.80 V of supply on the 1 ms and 10 ms
ramps, 0.24 ms and 2.4 ms before vdd passes 1.08 V. On the 1 us ramp it does
so 0.44 us after. The start-up branch draws 23 nA more at fast in full-rate
with quarter held high than with it low, within the 0.25 uA budget of the
plan; this was not broken down by device.

10. Model
=========

model/gondola_bias_model.py predicts replica gm in both ranges, the tail noise
at 1 MHz and the start-up time. Its parameters come from block simulations at
the same corner, made by the model bench (benches/model.py) through the
sign-off's header and cell netlists, so the core and start-up are simulated
extracted. The bench then runs the whole circuit at the same temperatures and
prints the worst difference in replica gm as gm_error_pct.

The block decks in benches/model/ are listed in this table.

============  ==========================================================  ==============================
Deck          Circuit                                                     Parameters
============  ==========================================================  ==============================
core.sp       drawn core, mirror off, src and rmid held, pg and vcascc    R of both string parts, unit
              made by a copy core and bias_cascode at the wide-branch     and wide-branch currents
              current                                                     against gate at four source
                                                                          levels
range.sp      bias_range on at 20 uA, and off with its tap swept          on-resistance, leakage
tail.sp       bias_tail and bias_cascode fed by a copy core whose wide    mirror gain, sink and copy gm
              branch is off, the tail into the bench pair at balance,     and diode conductance at the
              and four copies of bias_tail for the pin probes             pins, filter R and pole
pair.sp       bench pair with an ideal tail sink                          pair gm against tail current
startup.sp    whole circuit, 100 us ramp, then 1 us ramp                  live supply, release time
reference.sp  whole circuit, powered transient                            transistor replica gm
============  ==========================================================  ==============================

Every block deck reads its cells at their pins, because extraction renames
the devices of a drawn cell. tail.sp takes the sink's gm from two copies of
bias_tail whose gate line is driven 1 mV either side of the tested tail's,
with bypass low and the tail pin held at the tested tail's source. The copy's
gm comes from two copies with bypass high, vtail held 0.2 V below vss so that
the reference diode is off, and pg 1 mV either side. The reference copy's
current then leaves at the vtail pin. The diode's conductance is that current
against the tested tail's vtail along the sweep, because at DC with bypass
low vtail is the diode's own gate and drain. The plan's probe for the diode,
the vtail current with bypass high, reads the bypass switch's on-resistance
(several hundred ohms) in series with the diode's 1/gm of 1.4 kOhm to
2.7 kOhm. A first cut held vtail at vss, where the diode still conducted
through the switch's drop and read the copy 0.6% low at fast and 105 C. The
diode's derivative along the sweep needs reltol 1e-6 in that sweep, because
at the deck's 1e-4 one step near 27 uA read 0.7% off.

A pin figure is a small-signal transfer, and it differs from the inner
device's gm by the cascode and output conductance. The sink reads 2.0% to
2.8% below gm(xnt), the diode 3.0% to 4.6% above gm(xnr) and the copy 0.7%
to 1.0% below gm(xpr). Against the same transfer built from the operating
point, gm(xnt)/(1 + gds(xnt)/(gm + gmb + gds)(xntc)), gm(xnr) + gds(xnr) and
the like for the copy, the pin figures agree within 0.0035% (sink), 0.212%
(diode) and 0.242% (copy) over core currents of 20 uA to 100 uA at tt, slow
and fast and the five model temperatures, on the schematic. On the drawn and
extracted bias_tail the same figures equal the schematic's within 0.011% at
the operating core currents of both ranges. The model's tail noise at tt moved
from 24.5 pA/rtHz to 23.8 pA/rtHz with the pin figures on the schematic, and
to 23.6 pA/rtHz with the filter's wiring extracted, while its replica gm did
not move (2.0018 mS, error 0.040%).

Run R13 is `make probes` on commit ebcd940 and `signoff sim
signoff/gondola_bias.toml model --samples 0` at tt, slow and fast, with and
without --schematic, on commit d7eb49d, all of 2026-12-26. The model bench now
runs its block and reference decks three at a time, which took its tt run on
the extracted circuit from 445 s to 149 s with the same replica gm and error
(the tail was compacted between the two runs, which moved only the noise
estimate, by 0.004%).

The core current solves (1 + m) I R = n Ut [v(I/Is) - v(I/(K Is))], where v is
the inverse of the EKV forward current, n and Is come from an EKV fit of the
unit device over the currents the loop spans, m is the wide branch's gate
shift per volt of source (less one) at its own source voltage, and K is the
ratio of the unit's current to that of one wide-branch unit at the gate where
the wide branch, source grounded, carries the core current. In strong
inversion this reduces to gm = 2(1 - 1/sqrt(K))/((1 + m) R), and in weak
inversion to gm = ln K/((1 + m) R). R(T) is the fitted string with its TC1 and
TC2, plus the switch's on-resistance at full-rate, or less the share of the
grounded part's current that the off switch leaks in low-power. The delivered
tail is 2N = 6 core currents times the mirror chain's gain, and replica gm is
the bench pair's EKV gm at half that tail.

K reads 8.76 at tt in full-rate and 8.66 in low-power, not 8. At 0.55 um the
unit's current depends on its drain voltage, and the core deck gives the wide
branch the drain that the circuit's own xmc2 and vcascc give it. A first
refit read K at the unit's own gate and with vcascc from a fixed share of the
unit current, and left the model about 2% from the transistors (section 3).

The terms at tt, 27 C, in run R10 are given in this table, read from the
model bench's sweep and, for K, m and the core current, from the model's own
terms on that run's block simulations. The inversion term is the unit's gm
times (1 + m)R over the square law, and the pair term is replica gm over N
times the unit's gm.

==========================  =============  =============
Term                        Full-rate      Low-power
==========================  =============  =============
R                           1888 Ohm       4131 Ohm
K                           8.76           8.66
m                           0.177          0.181
Square law, unit gm         0.7015 mS      0.3196 mS
Body term, 1/(1 + m)        0.850          0.847
Inversion term              1.162          1.271
Core current                55.1 uA        18.9 uA
Pair term                   0.964          0.958
Mirror chain gain           1.0081         1.0165
Delivered tail, model       333.5 uA       115.0 uA
Delivered tail, transistor  333.9 uA       115.0 uA
Replica gm, model           2.0018 mS      0.9886 mS
Replica gm, transistor      2.0025 mS      0.9884 mS
==========================  =============  =============

The string reads 1878 Ohm and 2253 Ohm at 27 C with TC1 of 67 ppm/K and
66 ppm/K. The switch adds 10.4 Ohm at 27 C.

In run R10 the worst error over -40 C to 105 C in both ranges was 0.040% at
tt (105 C, full-rate), 0.038% at mos_slow, 0.106% at mos_fast, 0.037% at slow
and 0.105% at fast, against the 3% limit and the 1% goal of the plan. In run
R4, on the 2 um unit, the worst was 0.89%. Under the string fault the model
predicts 1.6957 mS at tt against 1.6961 mS from the transistors, so the fault
fails the model's own typical row (fault check of run R10).

The noise estimate in run R10 is 24.5 pA/rtHz at tt against 24.7 pA/rtHz from
.noise. The model carries the filter resistor, the core's pMOS diode xp2, the
sink, the reference branch, and the core as a loop of gain Gw/gm1. It leaves
out flicker noise, gate noise and the copies in the cascode generator. The
.noise contributions were not broken down again on the 0.55 um unit.

The start-up model takes the supply at which the tail first comes within 5% of
its final value on a 100 us ramp (0.85 V at tt in R10) and the time from there
to a tail within 5% on a 1 us ramp. The start-up time after vdd passes 1.08 V
is then 0.55 us for a 1 us ramp at tt and zero for 1 ms and 10 ms ramps, where
the tail is within 5% before vdd reaches 1.08 V. The 1 us figure is partly the
block simulation's own figure, so only the longer ramps are predictions, and
`make ramps` (section 9) runs the 10 ms case.

11. CI time
===========

Run R4 took 1885 s, and 840 s of it was the fault check of
signoff/gondola_bias.toml. The faults run side by side, each in a copy of the
project that rebuilds its cell and reruns only the rows that the fault names,
at every corner. The pull-up fault named startup_current, whose twenty runs of
the start-up branch bench include ten 1 ms ramps. Without a maximum step,
ngspice caps its step at the print step of .tran, 10 ns, for the whole
millisecond, so each of those runs took up to 158 s.

Both ramp decks (benches/startup.sp and benches/startup_branch.sp) now give
.tran a maximum step of ramp/10000, at least 10 ns. The figures of each step
were taken with `signoff sim signoff/gondola_bias.toml BENCH --corner CORNERS
--at ramp=RAMPS --at full_rate=1,0 -j 2` (with further=0 for the start-up
bench), with the drawn cells extracted. The 10 ns step ran on a copy of commit
f356599 at the five corners, ramp/2000 on another copy of it at tt and slow
with both ramps, and ramp/5000 and ramp/10000 on copies of commit 21daa0e at
the five corners with 1 ms ramps. Apart from the step, the two commits differ
in nothing that the two decks simulate. On a 1 us ramp every one of these steps
is held at 10 ns, and ramp/2000 gave the 10 ns figures there to every digit, so
only the 1 ms ramps are listed in this table.

========  ==========  ===========  ===========  ==============  ==============
Corner    Range       settle_pct   settle_pct   Start-up        Start-up
                      10 ns, %     ramp/10000   branch 10 ns    branch
                                                uA              ramp/10000 uA
========  ==========  ===========  ===========  ==============  ==============
tt        full-rate   0.470164     0.470166     0.110144        0.110144
tt        low-power   0.387412     0.387413     0.086125        0.086125
mos_slow  full-rate   0.0000065    0.0000080    0.079044        0.079044
mos_slow  low-power   0.0000516    0.0000529    0.063375        0.063375
mos_fast  full-rate   0.867469     0.867357     0.166751        0.166751
mos_fast  low-power   0.978242     0.978114     0.130693        0.130693
slow      full-rate   0.0000172    0.0000170    0.075981        0.075981
slow      low-power   0.000119     0.000111     0.062547        0.062547
fast      full-rate   0.867094     0.866981     0.175215        0.175215
fast      low-power   0.926444     0.926323     0.133474        0.133474
========  ==========  ===========  ===========  ==============  ==============

settle_pct moves by at most 0.00013 percentage points against the 0.05
allowed for the change, and the start-up branch current by less than 1 nA
against 0.01 uA, so the ramp step is used in every case. A 1 ms run took 116 s
to 135 s at the 10 ns step and 13 s to 22 s at ramp/10000, on a machine that
was running other simulations too.

The first choice was ramp/2000. At tt and slow it matched the 10 ns step
within 0.0017 percentage points and 1 nA, but in clean-clone run R7 the
start-up bench stopped at mos_slow, low-power, 1 ms with 'timestep too small'
at 0.505 ms (node en), so startup_settle gave no value there and the
configuration failed. The same run passed when the 500 ns step came in through
`--at` instead of the deck's expression, so it is a marginal convergence event
at the start of the core, which a change in the last digit of the step moves.
ramp/5000 and ramp/10000 both passed all twenty 1 ms runs at the five corners
and matched the 10 ns figures equally, and ramp/10000 is kept, which keeps more
margin from the failing step at a few seconds of CI time.

The pull-up fault moved to the drawn start-up cell's own configuration,
signoff/bias_startup.toml, on a start-up branch current row of 1 us ramps at
tt, slow and fast in both ranges (startup_cell_current, 0.5 uA). In runs R8 and R9
that configuration read at most 0.175 uA on the clean cell, and 0.57 uA to
54.8 uA under the fault at all six points, whose check took 10 s and 11 s. The locked
startup_current row keeps both ramps in signoff/gondola_bias.toml.

A clean-clone .ci/run of commit f356599 with an empty HOME met every row and
then lost three of its four fault builds, with a missing via_stack_code_pre.py
inside IHP's PCell library. The library writes its preprocessed modules under fixed names in the
temporary folder and deletes them after loading, and the fault builds start at
the same moment. Every KLayout run of the Makefile now gets a new folder under
build/tmp as its TMPDIR. tests/test_layout_builds.py draws bias_core in eight
copies at once, three rounds. Without the fix it failed in six tries of six on
this machine, and with it it passed six of six.

After these changes .ci/run was run twice in a row on 2026-12-25, each time in
a new clone of commit 89f7bfa with an empty HOME and CI=true, on 8 cores.
Both runs ended green, every configuration with SIGNOFF PASS and every fault
caught, and the figures of the four reports were the same to the last digit.
The times are those that .ci/run printed, in seconds.

==========================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Phase                                       R8       R9       R11      R15      R19      R20      R23      R24      R25      R26      R27
==========================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
make all (the drawn cells)                  6        7        5        11       10       12       15       13       12       20       16
make test                                   16       18       20       14       13       14       19       16       13       24       26
make rules                                  1        1        1        0        1        1        1        1        1        1        1
bias_core.toml, specification               34       42       42       6        15       27       126      112      94       218      188
bias_core.toml, faults                      5        5        4        3        3        4        6        6        5        11       10
bias_core.toml, whole                       39       47       46       9        18       32       133      119      100      232      199
bias_startup.toml, specification            14       15       11       9        27       33       215      220      191      364      290
bias_startup.toml, faults                   10       11       10       7        12       11       44       54       48       91       66
bias_startup.toml, whole                    25       26       21       16       40       46       260      275      240      457      357
bias_cascode.toml, whole                    -        -        -        9        9        11       55       51       35       79       93
bias_range.toml, whole                      -        -        -        9        10       14       90       75       67       149      143
bias_tail.toml, specification               -        -        -        28       13       13       125      114      94       218      196
bias_tail.toml, whole                       -        -        -        32       17       17       134      121      100      232      207
gondola_bias.toml, specification            577      590      813      590      1366     1519     1134     1305     1147     2090     1688
gondola_bias.toml, faults                   125      127      184      83       144      138      90       79       92       136      150
gondola_bias.toml, whole                    702      718      997      673      1511     1657     1224     1385     1239     2229     1838
skewed.toml, whole                          32       30       43       11       29       39       78       73       64       124      117
startup_crossing.toml, whole                -        -        -        -        -        -        -        -        -        1264     -
.ci/run                                     827      849      1136     787      1660     1844     1261     1417     1267     2282     1884
==========================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

From R23 the cell configurations and signoff/skewed.toml run beside
signoff/gondola_bias.toml on one core each, so their own times are longer
and lie inside its time.

Run R11 is the `bash .ci/run` of 2026-12-26 in a new clone of commit ac55c63,
with an empty HOME and CI=true, on 8 cores, after the unit moved to 0.55 um
and the bandwidth bench and its two rows were added. It ended green, every
configuration with SIGNOFF PASS or, for gondola_bias.toml, SIGNOFF OPEN with
only the gain-bandwidth goal open and listed, and every fault caught. Its
figures equal those of run R10, the `signoff run signoff/gondola_bias.toml`
of the same day in the working checkout with the circuits of commit ca185ae,
to the last digit of spec/values.csv. The clone lay outside the project's
workplace, where no locked limits sit beside it, so the lock check of R11 had
nothing to compare and was not applicable; in R10 it passed both items. The
growth of the specification over R9 was not broken down by bench; the
bandwidth rows, new in R11, add 28 transients with a 10 ps grid after the
step.

Against R4 (1885 s), the fault check of gondola_bias.toml fell from 840 s to
125 s. Its specification now takes most of the run, and the 1 ms ramps of
startup_settle and startup_current are a large part of it: each 1 ms run took
13 s to 22 s in the step comparison above.

In both runs signoff noted that the start-up bench's operating point converged
only by ngspice's transient fallback. The run logs of R8 show where: in each of
the twenty ramp runs, at the zero-supply start and again at the powered, held
start that gives the live point, gmin and source stepping fail and the
transient operating point then converges; the ten runs with further tails
converge without it. The live point is the reference of settle_pct, so a held
start that settled into another state would show as a large settle_pct, which
no run has given. The cause was not looked into in this work; it stays a
finding for the next change to the start-up bench.

The whole extracted top level
-----------------------------

Once all five cells were drawn, every bench simulated about twice as many
devices, because extraction splits each finger into a device of its own and
bias_tail alone adds about 120. Timed one at a time on 2026-12-26 on commit
581a338 (the tail before compaction), with `signoff sim
signoff/gondola_bias.toml` and nothing else running apart from the layout
helpers' own runs, the gm bench at tt took 107 s a run against 44 s a run
in R11, the model bench at tt 445 s against 217 s, and one 1 ms start-up at
slow, full-rate, 68 s against 13 s to 22 s. Scaled over the runs of R11, the
specification of gondola_bias.toml would have taken about 17,000 CPU seconds,
about 36 minutes on 8 cores, and .ci/run about 46 minutes.

Two changes cut the cost without changing a row's figure. The gm and bandwidth
benches were capped at their 5 ns print step for the whole transient, though
the circuit is settled for most of it. The gm bench now lets its step grow to
50 ns, a twentieth of its shortest averaging window, and the bandwidth bench
to 20 ns, which keeps points in its 49 ns window before the step. Edges and
the bandwidth bench's 10 ps grid set their own breakpoints. The model bench
runs its block and reference decks three at a time instead of one after
another. The step change was compared on a clone of commit 7a086d9 and a copy
of it with only the new steps, with `signoff sim` of the gm bench at the five corners and
the 27 sweep points of the corner row, of the bandwidth bench at tt, mos_slow
and mos_fast with its sweep, and of the gm bench at tt with 10 mismatch
samples, all on 2026-12-26 (run R14). Replica gm moved by at most 1.7e-7 of
its value, the ratio by 3.1e-7, the gain-bandwidth ratio by 3.5e-7 and the
gain ratio of the stretch row by 3.3e-5 (slow), and the sigma of the 10
samples was the same to every digit. A gm run took 10 s alone against 70 s,
and a bandwidth run 40 s against 72 s. The model bench gave the same replica
gm and error in 149 s against 445 s (section 10).

KLU in place of ngspice's default solver was tried on the gm bench at tt and
was slower (76 s against 70 s), with figures that moved in the sixth digit,
so it was not used.

Run R15 is the `bash .ci/run` of 2026-12-26 in a new clone of commit 45e0964,
with an empty HOME and CI=true, on 8 cores, with all five cells drawn and
every bench on their extracted netlists. It ended green in 787 s, every
configuration with SIGNOFF PASS or, for gondola_bias.toml, SIGNOFF OPEN with
only the gain-bandwidth goal open and listed, and all eight fault entries
caught. Its phases are in the R15 column of the table above. The
configurations run their checks side by side, so a configuration's whole time
is less than the sum of its phases. The fall of bias_core.toml's
specification from 42 s to 6 s and of skewed.toml from 43 s to 11 s was not
broken down by run. With the two cuts above, the specification of
gondola_bias.toml took 590 s on the whole extracted top level against 813 s in
R11 with two cells extracted, so no sweep was moved out of CI. Its figures
are those of the datasheet, section 4.

Run R19 is the `bash .ci/run` of 2026-12-26 in a new clone of commit 538f3fa,
with an empty HOME and CI=true, on 8 cores, after quarter-rate was added
(section 13). It ended green in 1660 s, every configuration with SIGNOFF PASS
or, for gondola_bias.toml, SIGNOFF OPEN with only the gain-bandwidth goal
open and listed, and all eight fault entries caught. The specification of
gondola_bias.toml grew from 590 s to 1366 s: the gm bench runs three ranges
in each of its 82 runs, with the quarter-rate ramp start at a 10 ns step cap
(section 3), the start-up and branch benches run fifteen and ten more decks,
the line and range-change benches each run a third range, the model bench
five more reference decks, and the kick release bench is new. The run stays
within the plan's 30 minutes, so no sweep was moved out of CI. Its
spec/values.csv equals that of run R18, the `signoff run
signoff/gondola_bias.toml --only spec` of the same day on commit b443927,
except the quarter-rate line row at slow and fast, which moved by less than
0.0001 points when the line bench's steps were capped between the two runs.

Run R20 is the same on commit adf8569, after the gm bench's three ramp starts
took a 10 ns step cap (section 3). It ended green in 1844 s with the same
verdicts and every fault entry caught. The cap added 153 s to the
specification of gondola_bias.toml. Its spec/values.csv equals R19's except
gain_rel at mos_slow and mos_fast, which is read in the first, ramp-started
transient and moved by less than 0.0004, and the tenth digit of the mismatch
sigma. The run stays near the plan's 30 minutes and within its 35-minute
bound, so no sweep was moved out of CI.

Cheaper benches
---------------

A clean clone of commit a834b79 with an empty HOME took 2405 s, 1935 s of it
in the specification of signoff/gondola_bias.toml, and run R20 of the same
benches 1844 s. The benches were therefore made cheaper without changing what
they judge: every row keeps its corners, sweep points and 50 samples, and no
row left CI. The reference is run R22, `signoff run signoff/gondola_bias.toml
--only spec -j 6` in a clone of commit a834b79 on 2026-12-26, with other
simulations sharing the machine. The changes are listed in this table.

==============  ==========================================================
Bench           Change
==============  ==========================================================
gm              Each range is read from a held start with the drains free
                (device gm at 19.9 us, the +-delta steps, the balance and
                the live tail). The held-drain check runs once, in
                full-rate, because it checks the bench's gm reading rather
                than the circuit. One start from the supply ramp then
                visits full-rate, low-power and quarter-rate, 8 us each,
                for the live check of every range. Five transients a run
                instead of six, and no 10 ns cap over a whole transient.
every ramp      A breakpoint every 10 ns over the first 2 us stands in for
start           the 10 ns cap (section 3, ramp starts), and the step then
                grows to 50 ns (gm) or 20 ns (start-up decks).
live points     Every held start lets its step grow to 50 ns where it
                stood at the 10 ns print step.
startup,        A breakpoint at the start of the settling window, so that a
startup_branch  time point falls exactly there.
bandwidth       The 10 ps step grid spans 2 ns after the step instead of
                20 ns.
kick_release    The live nodes from a held start at 50 ns steps, and the pg
                sweep on 10 mV points and then on 0.5 mV points around the
                crossing, read on the logarithms of the currents.
model           The transistor references start held near the live point
                with 50 ns steps instead of from the ramp at 5 ns, and must
                reach the tail that the model predicts within 5%. The
                start-up deck lets its 100 us ramp take 100 ns steps and
                reads its 1 us ramp over 10 us against the slow ramp's
                final tail.
enable,         The main transients let their step grow to 50 ns.
startup_dead,
supply
==============  ==========================================================

An operating point in place of the held starts was tried first and dropped.
At 27 C it gave replica gm in 1.5 s against 2.2 s for a held start, and
equal to it (decks of the working tree on 2026-12-26, not kept), but at mos_slow and slow, -40 C, gmin and source stepping
failed and ngspice's transient fallback stopped with 'timestep too small',
even with node sets taken from a settled transient. The held starts reach
every corner.

ramp/5000 for the 1 ms ramps was tried as well and stopped with 'timestep
too small' at 0.532 ms (mos_slow, low-power), so the 1 ms ramps keep
ramp/10000. A 50 ns step after the grid in the start-up decks moved the
settling figure at slow, quarter-rate, with two further tails from
0.3787% to 0.3681%. The same deck, from a `signoff sim` run of the working
tree on 2026-12-26 and rerun by ngspice at each step, reads 0.3809% at 5 ns, 0.3805% at 10 ns,
0.3792% at 20 ns and 0.3681% at 50 ns (with the window breakpoint), so those
decks take 20 ns.

The figures of run R23 (below) against R22, on the same circuits, are
summarised in this table, with the largest change of each row relative to
its own figure and absolute, in percentage points for the rows in per cent.
Settling figures of a few thousandths of a per cent give large relative
changes from small absolute ones.

=======================  ======  ===========  ===========
Row                      Points  Largest      Largest
                                 relative     change
=======================  ======  ===========  ===========
gm_full_rate_typical          1      0.0e+00  0 mS
gm_full_rate_corners         27      1.5e-07  3e-07 mS
gm_ratio                      5      1.5e-06  2.9e-06
gm_mismatch                   1      6.6e-08  1e-09 sigma/mean
startup_settle               20      5.1e-01  0.00022 points
startup_current              20      4.2e-03  0.00035 uA
tail_line                     5      0.0e+00  0 points
supply_overhead               1      0.0e+00  0 uA
model_agreement               5      0.0e+00  0 points
gain_tracking                 5      3.4e-04  0.00034
tail_noise                    1      0.0e+00  0 pA/rtHz
dead_start                    5      3.1e-02  4.5e-05 points
en_toggle                     5      1.9e-02  0.00033 points
range_change                  5      0.0e+00  0 points
stage_gbw_typical             1      0.0e+00  0 GHz
stage_gbw_corners            27      0.0e+00  0
model_gm_typical              1      0.0e+00  0 mS
startup_loaded               10      5.8e-02  0.00013 points
gm_quarter_typical            1      1.4e-05  7.2e-06 mS
gm_quarter_corners           27      1.8e-04  9.2e-05 mS
gm_ratio_quarter              5      1.4e-04  0.00056
model_agreement_quarter       5      1.7e-01  0.018 points
gm_mismatch_quarter           1      4.2e-05  9.9e-07 sigma/mean
startup_settle_quarter       10      4.5e-02  0.00021 points
startup_current_quarter      10      1.9e-05  1.1e-06 uA
startup_loaded_quarter        5      1.1e-03  0.00041 points
tail_line_quarter             5      0.0e+00  0 points
kick_release_quarter          5      6.1e-03  0.00098
=======================  ======  ===========  ===========

The shifts above 1e-4 have these causes.

- Quarter-rate gm at -40 C and at mos_slow. The old figure was read in the
  ramp start at 19.9 us, where quarter-rate at -40 C has not settled. The
  operating point of the same circuit at tt, -40 C and 1.2 V (an op run
  guided by node sets, with the model's reference deck on the working tree)
  reads 0.51710 mS, the new held start 0.517098 mS and the old ramp start
  0.517006 mS. The ratio row moves with it. The model's quarter-rate
  agreement moves for the same reason, since its reference decks also read
  quarter-rate at -40 C.
- gain_rel, the stretch row. It is read from measured output averages that
  ngspice keeps to six digits, and it moved by up to 0.0004 when the step of
  its transient last changed (run R20).
- The settling figures of the start-up decks. The window now starts on a
  time point, where the 10 ns step left up to 10 ns of decay before the
  first point. Every one stays within 0.01 points.
- Start-up branch current. Read at the same window start, by the same
  cause.
- kick_release_quarter. The old share was read where a 0/1 vector of
  'let go' changed between two 0.5 mV points, so it was only as fine as
  half a step, about 0.7% of the share in weak inversion. The new one is
  interpolated on the logarithms.
- en_toggle and dead_start. Their deviations are a few hundredths of a per
  cent and move by at most 0.0005 points with the coarser step.

The time of each bench, summed over its runs from the writing of each run's
deck to the end of its log, is given in this table for R22 and R23. The
model bench is summed over its block and reference decks, since it runs
three at a time. Both runs shared the machine, so the sums compare the
benches with each other, not with a single run alone.

==============  ======  =========  =========
Bench           Runs    R22, s     R23, s
==============  ======  =========  =========
gm              82      4403       3024
model           5       7476       2512
startup         45      2425       1610
startup_branch  30      1420       1298
bandwidth       28      1857       549
range_change    5       356        284
line            5       171        224
kick_release    5       381        203
enable          5       327        192
startup_dead    5       322        94
noise           1       62         48
supply          1       81         15
All                     19281      10053
==============  ======  =========  =========

The start-up decks gained least, because their twenty 1 ms ramps keep
ramp/10000 and the 1 us ramps a 20 ns step. .ci/run also runs the five cell
configurations and signoff/skewed.toml beside signoff/gondola_bias.toml, on
one core each and each with a temporary folder of its own, instead of after
it.

Run R23 is the `bash .ci/run` of 2026-12-26 in a new clone of commit 32ffa89,
with an empty HOME and CI=true, on 8 cores. It ended green in 1261 s, every
configuration with SIGNOFF PASS or, for gondola_bias.toml, SIGNOFF OPEN with
only the gain-bandwidth goal open and listed, and every fault entry caught
(3 of 3 in gondola_bias.toml and one in each cell configuration). The clone
lay outside the workplace, so its lock check had nothing to compare. The cell
rows moved against the same configurations run on commit a834b79 the same day
by at most 0.0019 points (startup_cell_settle_quarter at slow), 8e-4 of the
start-up cell current and 0.0005 points of cascode_cell_dead_start, for the
causes above, and the gm-based cell rows by less than 1.6e-4 (the quarter-rate ratios at
slow, by the first cause above).

Run R24 is the same on commit d58c1f5, which changes only the documents
after 32ffa89. It ended green in 1417 s with the same verdicts and every
fault entry caught, and the spec/values.csv of every configuration is
identical to R23's, line for line. The 156 s between the two runs are in the
specification of gondola_bias.toml (1305 s against 1134 s), which kept all 8
cores busy to within its last 100 s in both runs, so the difference is not a
tail of idle cores. Both runs are within the 1500 s aimed at, R24 by 83 s.

Run R25 is the same on commit ca3ab42, after the ramp-start grid moved into
one include (benches/ramp_grid.spice, the same breakpoints) and the
documents and pending list were amended. It ended green in 1267 s with the
same verdicts and every fault entry caught, and the spec/values.csv of every
configuration is identical to R24's, line for line.

Run R26 is the same on commit b73af1e, after the start-up's sense diode was
redrawn (section 3), with signoff/startup_crossing.toml, the start-up and
kick release rows under 20 fixed-seed samples at ss, -40 C, 1.32 V in
quarter-rate, beside the others on three cores. It ended green, every fault
entry caught, but in 2282 s: that configuration took 1264 s, and
gondola_bias.toml's specification 2090 s against 1147 s in R25, as each of
its benches took 1.7 to 2 times longer a run with the extra load (gm 6128 s
summed over its 82 runs against 3024 s in R23, start-up 2991 s against
1610 s). The configuration moved to crossings/startup_crossing.toml with 40
samples a row, run by `make startup_mismatch` outside CI. Run R27 is the
same on commit ca3a1ed, after the move. It ended green, every configuration
with SIGNOFF PASS or, for gondola_bias.toml, SIGNOFF OPEN with only the
listed gain-bandwidth goal, and every fault entry caught, and the
spec/values.csv of every configuration is identical to R26's, line for
line. It took 1884 s, 84 s over the 1800 s bound, with gondola_bias.toml's
specification at 1688 s. The machine ran slower that day: `make typical`,
every bench once at tt on 8 cores, took 238 s right after R27 against 153 s
on 2026-12-26, and the bandwidth and line benches at tt took 158 s on these
circuits against 169 s on those of commit 50815a7 side by side, so the
redrawn start-up does not slow the benches. At the speed of R25 the run
would take about 1220 s. One `make test` of 64 s ran on the machine during
R27's sign-off. The overrun stands in signoff/pending as ci_time.

`make typical` now runs every bench with rows, the model bench among them,
in one `signoff sim` call at tt, 1.2 V and 27 C on 8 cores. On the final
benches, with the cells already drawn, it took 153 s on 2026-12-26 and
printed all 26 rows of the configuration at that point, where the old
target took 633 s in a fresh clone and printed no model row.

12. Unit length
===============

The unit device sets the length of every CML device that the IP biases, so its
length is chosen for the link first and for the core second. The 12 um / 2 um
unit of the first design gave the bench stage, driving a copy of itself, a
gain-bandwidth near 0.22 GHz. The unit is now 10 um / 0.55 um in two fingers,
and the bench pair uses N = 3 of these units a side, which gives the stage
1.785 GHz at tt (run R10).

The length was chosen from the mismatch row first. At a fixed current density
the core's share of the replica gm sigma goes as 1/(L*sqrt(I)) of the unit,
because the K:1 threshold offset is divided by I*R, while the stage's
gain-bandwidth rises as the length falls. The overdrive barely moves the sigma
at a fixed length, so the unit current is the lever, and the supply overhead
row sets its ceiling. The core-alone figures of this table come from a deck of
the core with an ideal 1:1 mirror and its wide-branch drain held at the unit's
gate voltage, run with the kit's mismatch on 2026-12-26 (100 samples, or 200
where marked). That deck is not kept in the project. R is set in each case for
a unit gm of 2 mS over N.

====  =======  ============  ===========  ======  ==========  ===================
N     L, um    W, um         Unit, uA     gm/Id   Vgs, V      Core alone, sigma
====  =======  ============  ===========  ======  ==========  ===================
8     2.0      12            20.9         12.0    0.347       0.64%
4     0.7      8             45.1         11.1    0.403       1.22%
4     0.6      8             41.6         12.0    0.392       1.40%
4     0.6      6             49.9         10.0    0.438       1.40%
4     0.6      5             56.6         8.8     0.472       1.38%
4     0.5      6             45.2         11.1    0.424       1.65%
3     0.6      11            54.1         12.3    0.382       1.27% (200)
3     0.6      9             61.3         10.9    0.413       1.23%
3     0.55     10            54.9         12.2    0.390       1.37% (200)
3     0.5      9.2           55.1         12.1    0.398       1.49% (200)
2     0.6      16            82.0         12.2    0.376       1.05%
2     0.5      12            89.2         11.2    0.410       1.22%
====  =======  ============  ===========  ======  ==========  ===================

N = 4 leaves the core alone near 1.4% at 0.6 um, too close to the 1.5% aim once
the copy chain is added, and N = 2 puts the core alone at about 165 uA of the
200 uA overhead. N = 3 was therefore taken, and the whole circuit was run at
three lengths, each with its unit width from the table above, the half-unit
copy xnq at the unit's length and finger width, and the sizes of commit
ca185ae otherwise. The sigma columns come from the gm bench at tt on
2026-12-26: `signoff sim signoff/gondola_bias.toml gm --corner tt --samples
50` with the core extracted, and the same with --schematic at 50 and 100
samples. At 0.55 um and 0.6 um the 50-sample schematic figure is that of
the first 50 samples of the 100-sample run, read from its run logs.

=====  ======  ===========  ===========  ============  ========  =========  ============
L, um  W, um   Sigma, 50    Sigma, 100   Sigma, 50     Overhead  Stage      Worst margin
               schematic    schematic    extracted     at tt     GBW at tt
=====  ======  ===========  ===========  ============  ========  =========  ============
0.5    9.2     1.48%        not run      1.72%         179.6 uA  2.048 GHz  -47.9 mV
0.55   10      1.36%        1.25%        1.33% (R10)   178.9 uA  1.785 GHz  -42.4 mV
0.6    11      1.26%        1.15%        1.29%         179.5 uA  1.558 GHz  not run
=====  ======  ===========  ===========  ============  ========  =========  ============

The 0.5 um overhead, gain-bandwidth and extracted sigma come from `signoff
run signoff/gondola_bias.toml` on commit ddbc31f (2026-12-26), and its worst
margin (xntc, mos_slow, 105 C, 1.08 V) from make margins on the same commit.
The 0.55 um figures are those of run R10 and of make margins on commit
ca185ae (xntc at the same point). The 0.6 um runs had the 0.5 um string of
2.62 um segments, so their replica gm read 2.016 mS (schematic, tt), which
moves sigma over mean by under 1% of itself; their overhead and
gain-bandwidth come from `signoff sim signoff/gondola_bias.toml bandwidth
supply --corner tt --samples 0` on that copy, with its core drawn at 0.6 um
and extracted. make margins was not run at 0.6 um.

The unit was first taken at 0.5 um on the schematic figure of 1.48%, and the
row's own run on the extracted core then read 1.72% (section 3). Extraction
splits the drawn devices into single fingers, so the kit draws each finger's
mismatch on its own and the 50 samples are not the schematic's, while their
statistics are the same. The spread between the two estimates is that of a
50-sample sigma, about 10% of itself, and at 0.5 um the core alone already
sits at the aim. 0.55 um is the shortest length tried whose 50-sample sigma
is below 1.5% in both netlists, with the 100-sample figure at 1.25%, so it was
kept. It costs the stage 13% of its gain-bandwidth against 0.5 um, and the
2.5 GHz goal of stage_gbw_typical stays open with 1.785 GHz (signoff/pending).
A shorter unit would need about a fifth more unit current a step of 0.05 um
for the same sigma, which the overhead row does not leave.

The ratios that follow from N changed with it. The tail delivers 2N = 6 core
currents: the reference copy xpr is five of the core mirror's ten fingers, so
it carries half the core current, and the sink has 48 fingers of the reference
diode's size against its 4. The core mirror grew to ten 9 um fingers a side so
that its density stays near that of the first design at 2.6 times the current.
Every ng copy of the cascode generator (xnq) is one finger of the unit at its
length and width. The vcascn diodes carry one mirror finger, a tenth of the
core current, and are 7.9 um wide so that they run at the sink's own density.

The unit diode sits at Vds = Vgs, while the cascode xmc2 holds the drain of
the K units near ng, which leaves their Vds about 0.1 V below the diode's. At
0.5 um a drain shift of 100 mV moves gm by about 4% (core-alone deck). Giving
the K units the diode's own Vds would need their drain near ng plus the
source string's drop, about 0.5 V, which the 1.08 V supply does not leave
above xmc2 hot. The offset is centred out at tt by the string, and m2d follows
ng within 40 mV over the corners, about 1.6% of gm.

The string segments were 2.635 um long, which centred replica gm at
2.0025 mS at tt on the extracted core, with a range ratio of 2.026 (run R10).
They are 2.605 um since quarter-rate (section 13). The short
segments raise the share of the rppd head resistance, so the string's TC1 falls
to about 67 ppm/K.

13. Quarter-rate
================

The figures of this section marked schematic come from `signoff sim
--schematic` runs and hand decks of single devices or of the whole circuit
made on 2026-12-26 with the circuits of commit b443927, and those of a first
cut from the working tree before it; their folders were not kept. The
extracted figures name their run.

Quarter-rate holds replica gm at 0.5 mS with the whole string as R. At the
0.55 um unit the core then carries about 7.4 uA a unit at tt, not the plan's
2.5 uA, and drops about 66 mV across the string (schematic), close to n*Ut*ln K, so the
core runs near weak inversion. The tail delivers about 45 uA there.

String
  The third part hangs below a new tap rlow, so the string is five upper,
  six middle and thirteen lower segments of one size. Thirteen segments read
  0.5045 mS at tt on the schematic, 0.9% high, and fourteen read 0.482 mS on
  the first cut, so thirteen was kept. The shorter range switch (below) adds
  about 20 Ohm to R in full-rate, and the segments went from 2.635 um to
  2.605 um to take it back: full-rate gm reads 2.0016 mS at tt on the
  schematic against 2.0025 mS before. The drawn string is one row of 25
  slots with a dummy in the middle, because five and thirteen segments
  cannot share the centre of 24 slots, and every part is centred on it
  exactly (layout/bias_core.py asserts it).

Range switches
  The two switches are in parallel to vss: xsw shorts rmid in full-rate and
  xswl shorts rlow in full-rate and low-power. A stacked pair (rmid to rlow,
  rlow to vss) was considered and not taken, because its upper switch would
  short only the six middle segments, 2.23 kOhm, and need about 40 um for
  the 1% budget, which leaks more than the parallel pair. At minimum length
  one 10 um switch reads (schematic) 90 Ohm at ss, 105 C and 1.08 V and leaks 15.7 nA at
  135 mV at ff, 105 C and 1.32 V (DC operating points of one device). xsw is
  20 um, 45 Ohm or 0.64% of the 7.07 kOhm it shorts, and xswl 25 um, 36 Ohm
  or 0.74% of 4.84 kOhm. In quarter-rate the taps sit at 66 mV and 45 mV at
  mos_fast, 105 C and 1.32 V, where both switches leak 48.7 nA together,
  0.53% of the 9.25 uA branch (0.47% at fast), from a probe of the whole
  circuit on the schematic. The decode is an inverter and a NAND gate of
  minimum devices.

Kick release
  In quarter-rate the sense current is about a seventh of its full-rate value
  and the narrow sense mirror was far from its ratio (section 3). The sense
  diode is four 0.15 um x 2 um units in series and xnsi 30 of them in
  parallel (section 3), and the pull-up is 120 um of channel in six devices.
  benches/kick_release.sp holds copies of bias_core and bias_startup at the
  live pg, ng and vcascp of quarter-rate and raises pg until the kick sinks
  1% of the mirror current from vcascp. The row kick_release_quarter takes
  the mirror share there, at most 0.5. It reads 0.077 to 0.190 with the cells extracted
  in run R26, the largest at slow.

Re-arm of the bypass
  A change from full-rate to quarter-rate left the tail 7.0% off 5 us later at
  slow (4.5% at mos_fast) on the schematic, because the filtered gate has to
  fall about 100 mV through 40 kOhm with the reference diode at low current.
  Each of range and quarter is compared with a copy delayed by a weak inverter
  into a 2 um x 2 um gate capacitor, about 8 ns, and a static AOI gate is low
  while either pin differs from its copy. Its inverter then empties the timer
  capacitor, so the bypass runs one timer period after every change, about 11
  us in quarter-rate at tt. benches/range_change.sp makes the six changes
  between the three ranges one pin at a time. The re-arm pulse is 7.4 ns wide
  at tt, 8.9 ns at slow and 8.1 ns at fast (schematic, the bench's decks
  rerun by ngspice with rearm saved). The changes read at most 0.084% on the
  schematic and 0.083% at mos_fast in run R18, where the two-range design read
  2.73% at slow for its two changes (run R15).

vref boost
  Review finding X4 expected the tail to settle 5.2 us after the supply
  passes 1.08 V at slow in quarter-rate, because only the reference copy
  charges the filter. On this design the reference copy is about 2.6 uA at
  slow, not 1.8 uA, and without a boost the tail came within 5% 3.8 us
  after the crossing with two further tails (first cut, schematic). The fix
  of the plan, a boost ended at half the timer period, would fail the row it
  was meant for: with the bypass on, the reference diode sets vtail at the
  copy plus the boost, so a boost still running 5 us after the crossing
  (the bypass lasts about 16 us there) holds the tail above its final value
  by the boost over the copy. The boost therefore has a timer of its own: a
  copy of 1/130 of the mirror into 0.1 pF, which integrates the mirror
  current from power-up as the filter's charge does and ends where the copy
  alone would have charged the filter, in every range. It is about six
  tenths of the reference copy. On the final schematic at slow, quarter-rate,
  1 us ramp and two further tails, the tail is within 5% 3.99 us after the
  crossing against 4.69 us with the boost switch held off; at tt, 1.23 us
  against 2.36 us. No overshoot was seen, the peak equalling the
  final value within 0.02%.

Mismatch
  Review finding X3 expected 1.8% to 3% in quarter-rate. Fifty schematic
  samples at tt read 2.34% (commit b443927, `signoff sim
  signoff/gondola_bias.toml gm --schematic`), and the row reads 2.38% with
  the cells extracted in run R18, against 5% and the 3% goal, and 1.86% in
  run R26 with the draws moved by the redrawn start-up (section 3).

Supply and temperature
  Replica gm in quarter-rate reads 0.4782 mS to 0.5250 mS over the MOS
  corners, supply and temperature, and the ratio to full-rate 3.865 to 3.967
  over the five corners (run R18). The model agrees within 0.23% in
  quarter-rate (mos_fast, run R18), and its block decks add only the five
  quarter-rate reference runs.

Replica gm above 85 C at mos_fast
  In quarter-rate at mos_fast, replica gm turns up above 85 C while every
  other curve of the datasheet falls. On the schematic at 1.32 V it reads
  0.5127 mS at 27 C, 0.5060 mS at 65 C, 0.5054 mS at 85 C and 0.5087 mS at
  105 C, and at 1.2 V 0.5045 mS at 65 C and 0.5065 mS at 105 C, as the
  extracted curve does (`signoff sim signoff/gondola_bias.toml gm
  --schematic --corner mos_fast --at temp=27,65,85,105 --at vdd=1.32,1.2
  --samples 0` on commit a834b79, 2026-12-26). The circuit causes it, in
  two ways.

  The off range switches leak 24 nA each at 105 C, 0.53% of the wide
  branch, and shunt the string. The same run on a copy whose two switch
  drains open in quarter-rate reads 0.5056 mS at 65 C and 0.5073 mS at
  105 C at 1.32 V, so the leakage lifts gm by 0.08% at 65 C and 0.29% at
  105 C. That is 39% of the rise from 65 C to 105 C at 1.32 V and 55% at
  1.2 V.

  The rest comes from the tail's reference diode xnr, which runs in deep
  weak inversion with its drain at its gate. Operating points of the copy
  without leakage put it at 119.7 mV at 65 C and 93.2 mV at 105 C, about
  2.9 Ut hot, against 150.4 mV and 126.8 mV on the sink xnt. The factor
  1 - exp(-Vds/Ut) of the weak-inversion drain current cuts the diode's
  current more than the sink's, so the sink carries 12.88 times the diode
  current at 105 C against 12.40 at 65 C (12 by geometry), and the mirror
  chain's gain rises by 4.05%. The unit's gm times the string falls by 2.6%
  over the same span, partly because the K devices' drains fall from 120 mV
  to 97 mV, and the net is the 0.33% rise left without leakage. The negative
  Vds - Vdsat of xnr in `make margins` (section 4) is this effect seen
  through PSP's Vdsat.

  Neither cause moves a row, and the rise was not mended in this revision,
  because the mend changes a drawn cell and every figure that the CI-time
  work holds fixed. A longer switch channel is no mend in sg13_lv: a 20 um
  switch at ff, 105 C and 65 mV leaks 23.8 nA at 0.13 um and 59.6 nA, 125 nA
  and 196 nA at 0.18 um, 0.26 um and 0.39 um, because the minimum length has
  the highest threshold, while its on-resistance at ss, 105 C and 1.08 V
  grows from 45 Ohm to 106 Ohm (single-device operating points, same day).
  Narrower switches at the 1% on-resistance budget (about 13 um and 19 um)
  would take about 0.1% off the lift at about 1.4% of full-rate gm at ss,
  105 C, 1.08 V (estimate). The mend that removes the larger part gives xnr
  the sink's drain voltage, through a cascode bias that follows vref plus
  the gate voltage of a scaled copy of xntc, which costs a reference branch
  within the 21 uA left under the overhead row and a redraw of bias_tail.
  It stands in signoff/pending as quarter_rate_hot_rise.

Saturation margins in quarter-rate
  `make margins` with quarter = 1 on the schematic puts the tail diode xnr
  at -50 mV, xm2a at -47 mV, the sink xnt at -20 mV and xpc2 at -19 mV at
  mos_fast and 105 C. Near weak inversion PSP's Vdsat is a few Ut whatever
  the current, so these figures say little about the rows, which are met;
  they stand with the other margins in signoff/pending.
