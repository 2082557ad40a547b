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
     - startup_settle; own rows dead_start and en_toggle at tt
     - met on the schematic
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
     - tail_line, gm_full_rate_corners; minimum Vds - Vdsat printed by the gm
       bench
     - rows met; margin -83 mV at fast, listed as pending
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
     - Grounded part 1.25 times the upper part, set at tt.
     - gm_ratio at every corner
     - met, 2.000 to 2.008
   * - DR7
     - Range switch sized slow and cold at L = 1 um leaks and loses
       on-conductance hot.
     - medium
     - Minimum-length switch, 60 um wide.
     - gm_ratio at mos_fast and fast, gm_full_rate_corners at mos_slow;
       the model's switch term is not built yet
     - rows met; Ron 0.25%, but leakage 0.8% against 0.1%, listed as pending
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
