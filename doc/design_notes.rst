==============================
Gondola-Bias design notes
==============================

1. Operating point
==================

The first simulation replaced the estimates of the plan. The figures below come
from run R1 (see the README, section 2) and from operating points of the whole
circuit with its bench load at the typical corner.

The values that moved are listed in this table.

=========================  ======================  ==============================
Quantity                   Plan                    First cut
=========================  ======================  ==============================
Bench device               N = 4 to 8 units        N = 8 units
Unit device                12 um^2 or more         W/L = 12 um / 2 um, 2 fingers
K                          8                       8
Unit current, full-rate    gm*Vov/(2N) or more     20 uA
Unit current, low-power    15 uA to 20 uA (N = 4)  6.5 uA
Upper string part          R_full                  rppd 2 um x 37.4 um, 4.87 kOhm
Grounded string part       1.3 R_full              rppd 2 um x 46.8 um, 1.25 times
Tail reference             quarter current         one unit current, 20 uA
Tail sink                  16 unit currents        W/L = 640 um / 2 um, 359 uA
Load RL                    for headroom hot        rppd 4 um x 12 um, about 800 Ohm
Supply overhead            155 uA estimate         90 uA
=========================  ======================  ==============================

The larger N halves the core current, so the tail reference can carry a whole
unit current for matching and still leave the overhead near 90 uA. The grounded
part came out at 1.25 times the upper part, and the range ratio is 2.006 at tt.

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
  1 us ramp) range from 0.174 uA to 0.187 uA, with a sigma of 0.0033 uA.

Restart after an en toggle at the slow corner
  With the longer pull-up and the retuned cascode generator together, the tail
  was still 5.01% low 5 us after en rose at the slow corner, because the kick
  node now rises over about 3 us and a 2 um kick device charged ng slowly
  while its gate was only partly on. A 4 um xnk1 brings en_toggle to 0.45% at
  slow and keeps the start-up branch at 0.176 uA at fast, from `signoff sim
  signoff/gondola_bias.toml enable` and `startup_branch` at the five corners
  on 2026-12-25.

Pull-up stack of eight devices
  A pull-up of eight 10 um pMOS in series stopped the enable bench at the fast
  corner with a time step too small at the kick node just after en rose. Four
  20 um devices carry the same current and run cleanly.

4. Open points
==============

The minimum Vds - Vdsat of the core and tail devices, printed by the gm bench
in run R1, is 91 mV at tt and 75 mV at mos_slow, but -75 mV at mos_fast and -83 mV at fast.
The worst device is the pMOS cascode of the wide branch at 105 C, where the
mirror Vsg leaves too little room for both the mirror and its cascode. Every
row is still met at those corners, and the shortfall stands in signoff/pending.

The range switch meets the on-resistance budget of the plan with room, at
15 Ohm or 0.25% of the grounded part at ss, 105 C and 1.08 V. Its leakage of
63 nA at ff, 105 C and 1.32 V is 0.8% of the low-power branch, against a
budget of 0.1%. At minimum length the ratio of leakage to on-conductance is
fixed, so a width that meets 1% on-resistance leaks at least 0.19%, and both
budgets cannot hold at once with one device. The leakage lowers gm_ratio by
about 0.4%, and the row is met at fast. Both figures come from DC operating
points of the switch alone at 10 mV (on) and 50 mV (off).

A kick device of W/L 0.0025, tried on a patched copy with `signoff sim` of
the start-up bench, still starts the core within 0.3% at mos_slow. The
kick only has to move the charge of pg and ng, and the sink of the vcascp branch
is gated by ng, so the kick into ng also lowers vcascp. A narrow kick is
therefore no fault that a row can catch, and the planted start-up fault needs
another slip.

5. Kit checks
=============

Two facts of the kit were confirmed by hand runs at the typical corner. The
operating point of the unit device xm1 reports as = 4.08 um^2 and ps = 25.4 um
with as and ad left at zero in the netlist, so the kit's MOS compute their own
junction areas. A lone rppd of 0.5 um by 76 um in a .noise run gives
25.3 nV/rtHz at 1 MHz, against 25.7 nV/rtHz for 4kTR of 40 kOhm, so the
resistor model makes thermal noise and the tail noise figure includes it.
