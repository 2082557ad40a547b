=============================
Gondola-Bias design review
=============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding is kept below with its failing case, its severity, the fix that
the first cut carries, the row or run that covers it, and its status after run
R1 of the README. The figures of a failing case are the review's own hand
estimates on the plan, and the figures of a status come from R1.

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
     - met on the schematic
   * - DR2
     - Zero current with vcascp near vdd: a kick on pg alone leaves the pMOS
       cascodes off.
     - high
     - The kick draws current from pg into ng and pulls vcascp low. The sense
       copy runs through its own cascode, so it moves only with cascode
       current.
     - startup_settle; own rows dead_start and en_toggle at every corner
     - met, extracted start-up
   * - DR3
     - tt, full-rate: full-current cascode diodes put the overhead at 190 uA to
       270 uA.
     - high
     - Half- and quarter-current cascode branches, N = 8 for a lower core
       current.
     - supply_overhead
     - met, 90 uA
   * - DR4
     - Wide-swing diodes set for Vt + 2 Vov leave the cascoded devices no
       saturation margin.
     - medium
     - vcascp from a half-size cascode replica over a triode device, vcascn
       from two diodes at the tail density.
     - tail_line, gm_full_rate_corners; minimum Vds - Vdsat printed by the
       margins bench (make margins)
     - rows met; margins below 50 mV hot, see R3.3, listed as pending
   * - DR5
     - mos_slow, 105 C, 1.08 V: the cascoded tail runs out of headroom and
       replica gm drops 8% to 19%.
     - high
     - Wide tail devices near weak inversion, vcascn at the tail density,
       RL of about 800 Ohm, bench common mode that follows the tail current.
     - gm_full_rate_corners at mos_slow, 105 C, 1.08 V
     - met, 1.887 mS there
   * - DR6
     - tt, gm_ratio: a half split gives a ratio of 1.77 to 1.81.
     - medium
     - Grounded part 1.2 times the upper part (six segments to five), set at
       tt.
     - gm_ratio at every corner
     - met, see R3.1
   * - DR7
     - Range switch sized slow and cold at L = 1 um leaks and loses
       on-conductance hot.
     - medium
     - Minimum-length switch, 60 um wide.
     - gm_ratio at mos_fast and fast, gm_full_rate_corners at mos_slow;
       the model's switch term is not built yet
     - rows met; Ron 0.25%, leakage 0.8% within the revised 1% budget (R3.4)
   * - DR8
     - tt, gm_mismatch: a 20 uA reference diode at L = 1 um uses most of the
       2% budget.
     - medium
     - Reference diode and sink at L = 2 um, a whole unit current into a
       40 um reference diode, pMOS copies of 72 um^2.
     - gm_mismatch, 50 samples
     - met, 0.83%
   * - DR9
     - tt, tail_noise: the filter resistor's own noise makes the plan's
       25 pA/rtHz estimate optimistic.
     - low
     - About 40 kOhm and 21.6 pF of cap_cmim plus the sink gate.
     - tail_noise (stretch); the model's noise term is not built yet
     - met, 28.9 pA/rtHz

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
     - fixed
   * - R2.2
     - vtail is offered to further stages with no load limit, and a user's
       three further tails would slow the start-up past the window.
     - medium
     - Two further tails are the stated limit of vtail and vcascn, and the
       start-up bench runs with them.
     - own row startup_loaded on the start-up bench, 1 us ramp, both ranges,
       every corner
     - met, 2.6% at fast

3. Review of the first circuit
==============================

The first circuit was read as netlists and run at its corners. Each finding was
shown by a run of that circuit. The status figures come from run R2 of the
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
     - fixed; 1.9986 mS and ratio 2.012 at tt, held-drain agreement 0.013%
   * - R3.2
     - fast, full-rate, 1 ms ramp: start-up branch 0.45 uA against 0.5 uA.
     - medium
     - Sense copy 1/800, pull-up of 80 um of channel, timer 1/200 into half the
       capacitor. A 4 um kick device keeps the restart after en within the
       window at slow, and the sense mirror runs at one length with a clamp
       while disabled (design notes, section 3).
     - startup_current at every corner; 20 mismatch samples at fast, outside
       CI
     - met, 0.176 uA at fast; samples 0.174 to 0.187 uA (sigma 0.0033 uA,
       before the last start-up changes); 0.286 uA at one crossing, listed
   * - R3.3
     - The diode-side pMOS cascode xpc2 sat 83 mV into triode at fast.
     - medium
     - Triode device of the vcascp replica widened to 4.6 um for the best
       split of a room that is below 100 mV hot for this topology. Analysis
       and three attempts are in the design notes.
     - make margins at the five corners, -40 C and 105 C, 1.08 V and 1.32 V
     - improved, xp2 and xpc2 at least +2.7 mV; the 50 mV budget is listed as
       pending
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
     - fixed; in make kickless of 2026-12-25 line and noise print their
       errors at mos_slow, dead_start reads 99.96% to 100%, and at tt the
       core still starts from the ramp
   * - R3.6
     - dead_start, en_toggle and range_change ran at tt only.
     - low
     - All three rows run at every corner.
     - dead_start, en_toggle, range_change
     - met; worst 0.014%, 0.045% and 3.2%, all at slow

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
     - fixed
   * - L2
     - Faults that patch only a drawn cell's schematic move no figure.
     - high
     - The string and pull-up faults patch the layout script and the
       schematic together, with the cell's GDS rebuilt.
     - the [[fault]] entries in CI
     - fixed, each fault caught
   * - L3
     - One segment 20% long moves gm by about 4%, inside the typical window.
     - high
     - The planted slip taps rmid one segment low, six upper segments to five
       grounded.
     - gm_full_rate_typical and gm_ratio under the fault
     - caught; 1.70 mS at tt and ratio 1.70 to 1.71
   * - L4
     - A row of units with shared diffusion forces breaks beside xm1 only.
     - medium
     - Every unit and dummy on its own island in a 5 x 5 array with a ring of
       dummies, sources outside in every unit.
     - lvs of bias_core; the open-unit fault
     - fixed, LVS matches and the open unit is caught
   * - L5
     - One long resistor in the schematic reads about 2% low in R against the
       drawn segments.
     - medium
     - The schematic writes the drawn segments, and the design is centred on
       them.
     - gm_full_rate_typical on the extracted core
     - fixed, extracted and schematic gm agree to five digits
