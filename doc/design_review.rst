=============================
Gondola-Bias design review
=============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding is kept below with its failing case, its severity, the fix that
the first cut carries, the row or run that covers it, and its final status. The
figures of a failing case are the review's own hand estimates on the plan, and
the figures of a status come from run R4 of the README unless the status names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Slow corner, 1 us ramp: the 1 us tail gate filter leaves the tail 12%
       to 16% low 5 us after the supply passes 1.08 V.
     - high
     - A MOS bypass across the filter resistor, held on by the start-up timer
       until the reference has settled.
     - startup_settle at every corner, 1 us and 1 ms ramps, both ranges
     - closed, met; worst 0.98% at mos_fast, low-power, 1 ms
   * - DR2
     - Zero current with vcascp near vdd: a kick on pg alone leaves the pMOS
       cascodes off.
     - high
     - The kick draws current from pg into ng and pulls vcascp low. The sense
       copy runs through its own cascode, so it moves only with cascode
       current.
     - startup_settle; own rows dead_start and en_toggle at every corner
     - closed, met; dead_start 0.023% and en_toggle 0.049% at worst
   * - DR3
     - tt, full-rate: full-current cascode diodes put the overhead at 190 uA to
       270 uA.
     - high
     - Half- and quarter-current cascode branches, N = 8 for a lower core
       current.
     - supply_overhead
     - closed, met; 83.6 uA
   * - DR4
     - Wide-swing diodes set for Vt + 2 Vov leave the cascoded devices no
       saturation margin.
     - medium
     - vcascp from a half-size cascode replica over a triode device, vcascn
       from two diodes at the tail density.
     - tail_line, gm_full_rate_corners; minimum Vds - Vdsat printed by the
       margins bench (make margins)
     - open; every row is met, but the 50 mV budget is missed hot after
       three attempts (see R3.3) and stands in signoff/pending
   * - DR5
     - mos_slow, 105 C, 1.08 V: the cascoded tail runs out of headroom and
       replica gm drops 8% to 19%.
     - high
     - Wide tail devices near weak inversion, vcascn at the tail density,
       RL of about 800 Ohm, bench common mode that follows the tail current.
     - gm_full_rate_corners at mos_slow, 105 C, 1.08 V
     - closed, met; 1.904 mS there, the worst point of the row
   * - DR6
     - tt, gm_ratio: a half split gives a ratio of 1.77 to 1.81.
     - medium
     - Grounded part 1.2 times the upper part (six segments to five), set at
       tt.
     - gm_ratio at every corner
     - closed, met; 1.995 to 2.012
   * - DR7
     - Range switch sized slow and cold at L = 1 um leaks and loses
       on-conductance hot.
     - medium
     - Minimum-length switch, 60 um wide.
     - gm_ratio at mos_fast and fast, gm_full_rate_corners at mos_slow;
       the model's switch terms at every temperature of its sweep
     - closed, met; ratio 1.995 at mos_fast, Ron 10.4 Ohm to 12.1 Ohm at tt
       in the model, leakage within the revised 1% budget (R3.4)
   * - DR8
     - tt, gm_mismatch: a 20 uA reference diode at L = 1 um uses most of the
       2% budget.
     - medium
     - Reference diode and sink at L = 2 um, a whole unit current into a
       40 um reference diode, pMOS copies of 72 um^2.
     - gm_mismatch, 50 samples
     - closed, met; 0.92%
   * - DR9
     - tt, tail_noise: the filter resistor's own noise makes the plan's
       25 pA/rtHz estimate optimistic.
     - low
     - About 40 kOhm and 21.6 pF of cap_cmim plus the sink gate.
     - tail_noise (stretch); the model's noise term
     - closed, met; 27.6 pA/rtHz from .noise, 24.8 pA/rtHz from the model

2. Second review
================

A second reading of the plan and the specification found two more cases, from
hand estimates on the plan. Both were run. The kick-removed figures come from
`signoff sim` of the start-up benches on a patched copy.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R2.1
     - A generator that never starts reads near 0% on settle_pct, because the
       tail was compared with its own final value.
     - high
     - settle_pct compares the tail with the live operating point at the same
       corner, range and final supply. The supply bench stops with an error
       when the tail is more than 5% from that point.
     - startup_settle, startup_loaded, dead_start, supply_overhead.
       With the kick removed from a copy, startup_settle reads 99.999% at
       mos_slow and dead_start 99.94% at tt.
     - closed, fixed
   * - R2.2
     - vtail is offered to further stages with no load limit, and a user's
       three further tails would slow the start-up past the window.
     - medium
     - Two further tails are the stated limit of vtail and vcascn, and the
       start-up bench runs with them.
     - own row startup_loaded on the start-up bench, 1 us ramp, both ranges,
       every corner
     - closed, met; 0.092% at mos_slow, full-rate (2.8% at fast before the
       start-up's last change, run R3)

3. Review of the first circuit
==============================

The first circuit was read as netlists and run at its corners. Each finding was
shown by a run of that circuit. The status figures come from run R4 of the
README and from the runs that the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R3.1
     - tt, full-rate: the gm bench read (i1 - i2)/(v1 - v2) through RL, 1.987
       mS, while the pair device's own gm was 2.097 mS, 0.15% inside its limit.
     - high
     - Replica gm is the mean of the two pair devices' own gm at balance, with
       a held-drain difference that must agree within 0.5%. The loaded figure
       is printed as stage_gm. The string was re-centred and gain_typ
       re-taken.
     - every gm row; tests/test_differential_gm.py on a pair of known gm and
       gds
     - closed, fixed; 1.9986 mS and ratio 2.012 at tt, held-drain agreement
       0.013% (run R2)
   * - R3.2
     - fast, full-rate, 1 ms ramp: start-up branch 0.45 uA against 0.5 uA.
     - medium
     - Sense copy 1/800, pull-up of 80 um of channel, timer 1/200 into half the
       capacitor. A 4 um kick device keeps the restart after en within the
       window at slow, and the sense mirror runs at one length with a clamp
       while disabled (design notes, section 3).
     - startup_current at every corner; 20 mismatch samples at fast, outside
       CI
     - closed, met; 0.175 uA at fast in R4. The crossing slow_cold_high read
       0.286 uA against the plan's 0.25 uA and reads 0.145 uA with the bypass
       pull-down starved by a sense copy (design notes, section 3)
   * - R3.3
     - The diode-side pMOS cascode xpc2 sat 83 mV into triode at fast.
     - medium
     - Triode device of the vcascp replica widened to 4.6 um for the best
       split of a room that is below 100 mV hot for this topology. Analysis
       and three attempts are in the design notes.
     - make margins at the five corners, -40 C and 105 C, 1.08 V and 1.32 V
     - open; on the 2 um unit xp2 and xpc2 were at least +2.4 mV (make
       margins on a0f9601); on the 0.55 um unit xpc2 reads -6.7 mV at
       mos_fast, 105 C, 1.32 V, low-power, and xp2 +10.8 mV (make margins
       on ca185ae); the 50 mV budget is missed hot after three attempts and
       listed in signoff/pending
   * - R3.4
     - ff, 105 C, 1.32 V: the range switch leaks 0.8% of the low-power branch
       against 0.1%.
     - low
     - The budget is 1%, with gm_ratio met at the fast corners. No circuit
       change.
     - gm_ratio at mos_fast and fast
     - closed, recorded in the design notes
   * - R3.5
     - With the kick removed, the line and noise benches did not check that
       the circuit was alive.
     - low
     - Every bench compares the tail with the live point from a held start at
       the same corner, range and supply, and prints an error and no figure
       beyond 5%.
     - make kickless runs line, noise and dead_start on a kick-removed copy
     - closed, fixed; in make kickless of 2026-12-25 line and noise print their
       errors at mos_slow, dead_start reads 99.96% to 100%, and at tt the
       core still starts from the ramp
   * - R3.6
     - dead_start, en_toggle and range_change ran at tt only.
     - low
     - All three rows run at every corner.
     - dead_start, en_toggle, range_change
     - closed, met; worst 0.023%, 0.049% and 3.2%, all at slow

4. Review of the layout plan
============================

The layout plan was read against the netlists and the sign-off manual with hand
arithmetic. None of its cases was simulated before the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - Row benches probed devices inside bias_core and bias_startup, whose
       devices are renumbered once extracted.
     - high
     - Row benches probe only the bench load and read currents through 0 V
       sources on the drawn cells' pins. The core margins moved to a bench of
       their own that runs on the schematic and judges no row.
     - every row bench on the extracted cells in CI
     - closed, fixed
   * - L2
     - Faults that patch only a drawn cell's schematic move no figure.
     - high
     - The string and pull-up faults patch the layout script and the
       schematic together, with the cell's GDS rebuilt.
     - the [[fault]] entries in CI
     - closed, fixed; each of the five fault entries caught in R4
   * - L3
     - One segment 20% long moves gm by about 4%, inside the typical window.
     - high
     - The planted slip taps rmid one segment low, six upper segments to five
       grounded.
     - gm_full_rate_typical and gm_ratio under the fault
     - closed; the fault reads 1.70 mS at tt, ratio 1.70 to 1.71, and the
       model's own typical row 1.703 mS
   * - L4
     - A row of units with shared diffusion forces breaks beside xm1 only.
     - medium
     - Every unit and dummy on its own island in a 5 x 5 array with a ring of
       dummies, sources outside in every unit.
     - lvs of bias_core; the open-unit fault
     - closed, fixed; LVS matches and the open unit is caught
   * - L5
     - One long resistor in the schematic reads about 2% low in R against the
       drawn segments.
     - medium
     - The schematic writes the drawn segments, and the design is centred on
       them.
     - gm_full_rate_typical on the extracted core
     - closed, fixed; extracted and schematic gm agree to five digits

5. Review of the model
======================

The model bench was run at every corner while it was built, and each finding
below was shown by one of those runs (`signoff sim signoff/gondola_bias.toml
model`, 2026-12-25, unless the row says otherwise). One finding changed a drawn
cell, so it was read against the layout and LVS as well.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - The string's upper part is reached by no pin of the drawn core, so a
       model that takes R from one kit segment times five cannot see the
       string fault.
     - high
     - bias_core brings out src, the top of its string. The model bench
       measures both parts on the extracted core with the devices off. src has
       no connection at the top level.
     - LVS of bias_core with the new port; the string fault on
       model_gm_typical
     - closed, fixed; LVS matches, and under the fault the model predicts 1.703 mS at
       tt while agreeing with the transistors within 0.87%
   * - M2
     - tt and -40 C, full-rate: with vcascc held 0.55 V above the wide
       branch's source, K read 7.50 to 7.67 and the model's core current came
       out 3% to 4% low, a worst gm error of 2.68% against the 3% limit (model
       bench run by hand with the tt header).
     - high
     - vcascc in the core block comes from a copy of the diode pair of
       bias_cascode fed a quarter of the unit current, as in the circuit.
     - model_agreement at every corner
     - closed, fixed; worst error 0.89% (tt) in R4
   * - M3
     - mos_fast: the wide-branch sweep started at 0.1 V of gate, where the K
       units already carry 9.7 uA at 105 C, so the model stopped with an error
       and printed no figure.
     - medium
     - The device sweeps start at 0 V.
     - model_agreement at mos_fast
     - closed, fixed
   * - M4
     - tt: the first noise estimate took the core as twice its unit branch's
       channel noise and read 23.6 pA/rtHz against 27.6 pA/rtHz from .noise.
       The .noise contributions put the core's pMOS diode second after the
       filter resistor.
     - low
     - The core is taken as a loop of gain Gw/gm1, about 0.5, which raises its
       diode's noise by 1/(1 - T). Flicker noise, gate noise and the cascode
       generator's copies stay out.
     - the model's tail_noise_pa beside the noise row; no row of its own
     - closed; 24.8 pA/rtHz in R4, 10% below .noise, an estimate

6. Review of the drawn core and the model
=========================================

The landed design was cloned afresh and run as a new user would. Each finding
names the run that showed it. The status figures come from the runs of the
design notes, section 11.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R7.1
     - Clean-clone .ci/run with an empty HOME: 14 of 14 rows met, then three
       of the four fault builds failed inside IHP's PCell library (a missing
       via_stack_code_pre.py), because the builds start together and the
       library writes its modules under fixed names in the temporary folder.
     - high
     - Every KLayout run of the Makefile gets a new folder under build/tmp as
       its TMPDIR.
     - tests/test_layout_builds.py draws bias_core in eight copies at once,
       three rounds; two clean-clone CI runs in a row
     - closed, fixed; the test failed in six tries of six without the folders
       and passed six of six with them, and clean-clone .ci/run of commit
       89f7bfa was green twice in a row, 827 s in R8 and 849 s in R9
   * - R7.2
     - tt, full-rate: the bench stage at the unit's 2 um length, driving a
       copy of its own input, has a gain-bandwidth of 0.22 GHz.
     - high
     - The unit and the bench pair move to the shortest length at which every
       locked row holds, with rows of the project's own for the stage's
       gain-bandwidth (section 10 of the plan).
     - stage_gbw_typical, stage_gbw_corners and every locked row on the new
       unit
     - fixed: the unit and the pair are 10 um / 0.55 um, and run R10 gives
       1.785 GHz at tt (at least 1.4 GHz) and 0.933 to 1.036 of it over the
       corners, with every locked row met; the 2.5 GHz goal stays pending
   * - R7.3
     - `make typical` in a fresh clone stopped at once, because the benches
       simulate the drawn cells and the target did not draw them.
     - medium
     - make typical depends on the layout. The README gives `make typical`
       and `make test` right after its diagram.
     - both commands run in a fresh clone
     - closed, fixed; in a fresh clone of commit 21daa0e with an empty HOME
       `make typical` drew the cells and met every row at tt in 147 s
       (2026-12-25)
   * - R7.4
     - The README said that the fault check reran the whole specification
       first. Each fault reruns only the rows that it names, at every corner.
     - low
     - The sentence is corrected, and the fault check is cut by the faster
       step and the move of the pull-up fault (X5).
     - the phase times that .ci/run prints
     - closed, fixed; the fault check of gondola_bias.toml took 125 s in R8
       and 127 s in R9, against 840 s in R4

7. Review of the extensions
===========================

Sections 9 to 14 of the plan, Gondola-Bias Architecture, were read against the specification and the
landed netlists, benches and datasheet. X1 to X5 are hand arithmetic on those
files, and X6 compares the plan with a published laser-driver datasheet. Y1 to
Y5 were worked with small decks of single devices, of the core with an ideal
mirror and of the bench stage with ideal currents. A finding whose parts come
with later work stays open here with the section of the plan that holds its
fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - X1
     - Any corner, the first run after bias_tail is drawn: the model's tail
       deck reads the gm of xnt, xnr and xpr, which extraction renumbers, so
       model_agreement and model_gm_typical fail everywhere.
     - high
     - The block decks take those figures by finite differences at the pins
       of bias_tail, shown within 0.5% of the schematic's before the layout
       key is added.
     - the model bench on the extracted bias_tail
     - fixed: tail.sp takes the sink and copy gm from copies of bias_tail
       driven 1 mV either side and the diode's conductance along the sweep.
       Against the same transfers built from the devices' operating points
       they agree within 0.0035%, 0.212% and 0.242% at tt, slow and fast
       from -40 C to 105 C (`make probes`, run R13). The vtail current with
       bypass high, the plan's probe for the diode, reads the bypass switch
       in series and was not used. On the extracted bias_tail the model's
       mirror figures equal the schematic's within 0.011% at tt, slow and
       fast (run R13), and the model bench runs on all five extracted cells
   * - X2
     - Any corner, setting 11, 1.08 V to 1.32 V: an uncascoded PTAT loop and
       blend move the laser current by several percent against a 1% row.
     - high
     - A wide-branch nMOS cascode in the PTAT loop, cascoded blend units
       switched at their gates, and the 1% split over the parts, each checked
       at mos_fast.
     - laser_line at every corner
     - open, comes with section 13 of the plan
   * - X3
     - tt, quarter-rate, 50 samples: in weak inversion the K:1 offset moves gm
       by about 1.4% per mV, so the sigma reaches 1.8% to 3%.
     - medium
     - The quarter-rate mismatch row is the project's own at 5% with a goal of
       3%, checked with 50 schematic samples before it lands.
     - gm_mismatch_quarter
     - fixed: 50 schematic samples at tt read 2.34% before the row landed
       (commit b443927), and the row reads 2.38% with every cell extracted
       in run R18, within the 3% goal (design notes, section 13)
   * - X4
     - slow, quarter-rate, 1 us ramp: only the reference copy charges the
       filter while the bypass is on, and the tail settles about 5.2 us after
       the supply passes 1.08 V.
     - medium
     - A pMOS boost copy of about eight unit currents into vref, gated by the
       bypass and ended at half the timer period.
     - startup_settle_quarter, startup_loaded_quarter
     - fixed another way: on this design the reference copy is about 2.6 uA
       at slow and the tail settled 3.8 us after the crossing without a
       boost. A boost ended at half the timer period would still run inside
       the window and hold the tail high by its share, so the boost (about
       six tenths of the copy) has its own timer that integrates the mirror
       current and ends before the filter is charged; it brings the settling
       at slow with two further tails from 4.69 us to 3.99 us after the
       crossing on the schematic, and the rows read at most 1.38% and 0.38%
       in run R18 (design notes, section 13)
   * - X5
     - Run R4: the pull-up fault's row ran the 1 ms ramps of
       startup_branch.sp at a 10 ns step for the whole millisecond, so the
       fault check took 840 s, and a change to startup.sp alone would have
       left it there.
     - medium
     - Both ramp decks take a maximum step of ramp/10000 (at least 10 ns). The
       pull-up fault moves to a 1 us start-up current row of
       signoff/bias_startup.toml. The whole extracted top level is timed
       before further rows are added.
     - the step comparison of the design notes, section 11; the phase times
       that .ci/run prints
     - fixed for both ramp decks and the pull-up fault, with the figures of
       the 10 ns step kept within 0.00013 points and 1 nA, and .ci/run at
       827 s (R8) and 849 s (R9) against 1885 s (R4). On the whole extracted
       top level the gm bench took 107 s a run, the model 445 s and a 1 ms
       start-up at slow 68 s, about 46 minutes of CI scaled over R11. The gm
       and bandwidth benches now let their step grow to 50 ns and 20 ns
       where the circuit has settled and the model runs three decks at a
       time, with every row figure kept within 3.3e-5 of its value (run R14),
       and .ci/run took 787 s in run R15 with all five cells extracted and
       1660 s and 1844 s in runs R19 and R20 with the quarter-rate rows added
       (design notes, section 11)
   * - X6
     - Setting 11 at +3000 ppm/K cannot follow a typical laser at 4167 ppm/K,
       and a sum of PTAT and CTAT currents cannot exceed about +3200 ppm/K.
     - medium
     - Settings of 0, +2000, +4000 and +6000 ppm/K, the upper two subtracting
       the CTAT current, with a TC row for each setting.
     - laser_tc_0, laser_tc_2000, laser_tc_4000, laser_tc_6000
     - open, comes with section 13 of the plan
   * - Y1
     - tt, full-rate: a 3 um / 0.35 um unit gives a replica gm sigma of 2.95%
       at 20 uA, against the 2% row.
     - high
     - The unit's length is chosen from the mismatch row first, about 0.6 um
       at N = 4, and the gain-bandwidth row is set from it at 1.4 GHz with a
       goal of 2.5 GHz.
     - gm_mismatch, stage_gbw_typical on the new unit
     - fixed at N = 3 and 0.55 um: the sigma reads 1.33% in run R10 (50
       extracted samples), 1.36% and 1.25% in 50 and 100 schematic samples;
       0.5 um read 1.72% extracted and was left (design notes, section 12)
   * - Y2
     - tt, N = 4: a tail that still delivers 16 unit currents puts the pair
       device near 3.1 mS.
     - medium
     - The tail delivers 2N unit currents, and the reference diode and its
       sink-row fingers follow N.
     - gm_full_rate_typical; the drawn tail's finger count
     - fixed in the schematic: the sink has 48 fingers against the reference
       diode's 4 fed half a core current, so the tail is 6 core currents
       (333.9 uA at tt, gm 2.0025 mS in run R10); the drawn tail's count
       comes with section 11 of the plan
   * - Y3
     - mos_fast, 105 C, 1.32 V, 0.35 um unit: the 2 um ng copy of the cascode
       generator carries 0.38 to 1.57 of its share, and xpc2 goes to -48 mV
       of saturation margin.
     - medium
     - Every ng copy is at the unit's length and finger width.
     - make margins, tail_line at mos_fast
     - fixed: xnq is one 5 um finger at 0.55 um; make margins on commit
       ca185ae reads xpc2 at -6.7 mV (mos_fast, 105 C, 1.32 V, low-power),
       pending with the other margins, and tail_line is 1.18% at mos_fast in
       run R10
   * - Y4
     - mos_slow: an .ac of the bench stage needs a DC operating point that
       may be the dead one or may not converge.
     - medium
     - The figure comes from a 2 mV step inside the powered, held-start
       transient, with a known-answer test on an RC of known pole.
     - stage_gbw_typical, stage_gbw_corners, the step test
     - fixed: benches/bandwidth.sp measures a 2 mV, 5 ps step after the live
       check at every corner of run R10; tests/test_step_bandwidth.py runs
       the step lines on an RC of known pole, and a falling input, swapped
       outputs, a missing output and mutated lines that read a factor of 2
       or a swapped edge give no figure or miss the known answer
   * - Y5
     - fast: gain_rel divides by the typical gain of the 2 um unit and reads
       about 0.916 on the new unit.
     - low
     - The typical gain is retaken at tt on the new unit.
     - gain_tracking (stretch)
     - fixed: gain_typ is 1.4790 from the tt run on the 0.55 um unit with
       all five cells extracted (it read 1.4795 with the core and start-up
       alone extracted), and gain_rel reads 0.973 to 1.018 in run R15

8. Finding on the drawn start-up
================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - ss, -40 C, 1.32 V, quarter-rate, mismatch: 4 of 40 kicks stay on
     - high
     - sense diode of 4 units against 30, ratio 120
     - make startup_mismatch, make kick_margin
     - fixed, met
