=======================================
Gondola-Bias constant-gm bias generator
=======================================

1. Description
==============

Gondola-Bias biases the CML stages of a 1.2 V optical-link transceiver in IHP
SG13G2. It holds the transconductance of each stage's input device (replica gm)
at 2.0 mS in full-rate range or 1.0 mS in low-power range over process, a
1.08 V to 1.32 V supply and -40 C to 105 C, so the stage's gain gm*RL tracks its
rppd load. The circuit is built of sg13_lv MOS, rppd resistors and cap_cmim
capacitors, and it contains no clocked or synthesised logic.

A K:1 beta-multiplier core (K = 8) sets gm = 2(1 - 1/sqrt(K))/R on its unit nMOS,
where R is an rppd string. Every CML input device is a copy of N = 8 units at the
unit's length and current density, so it inherits the unit's gm times N. The
range pin shorts the grounded part of the string with an nMOS switch. A
wide-swing generator biases the pMOS cascodes of the core mirror, the
wide-branch nMOS cascode and the tail cascode. The tail mirror delivers 16 unit
currents through a cascoded sink whose gate line is RC-filtered, and the
start-up kicks the core out of its zero-current state and bypasses the filter
until the reference has settled.

The blocks are shown below.

::

              en  range (static pins)
               |    |
     +---------v----|-------+  pg, ng, vcascp  +-----------------------+
     | bias_startup |       |  kick at zero I  | bias_core             |
     | sense, kick, |       |----------------->| K:1 beta multiplier,  |
     | bypass timer |       |<-----------------| cascoded pMOS mirror, |
     +--------+-----|-------+  sense           | wide-branch cascode   |
              |     |                          +--+--------+-----------+
              |  +--v-----------+          rmid   |        | pg, ng
              |  | bias_range   |<----------------+   +----v------------+
              |  | nMOS shorts  |                     | bias_cascode    |
              |  | grounded R   |                     | vcascp, vcascn, |
              |  +--------------+                     | vcascc          |
              | bypass                pg, vcascp,     +----+------------+
              |                       vcascn               |
     +--------v--------------------------------------------v--+
     | bias_tail: reference diode, RC gate filter with bypass, |--> tail
     | cascoded sink of 16 unit currents                       |--> vtail, vcascn
     +---------------------------------------------------------+

en and range are static pins. They are decoded inside the blocks by
transistor-level gates (the enable inverter of bias_startup, the range switch
of bias_range), so the IP has no logic bench, no logic flow and no logic fault.

2. Ports
========

The top level, circuits/gondola_bias.spice, has these ports.

======  =========  ==============================================================
Port    Direction  Description
======  =========  ==============================================================
vdd     supply     1.08 V to 1.32 V
vss     ground     substrate and return
en      input      static, high at vdd enables the generator, low turns every
                   branch off
range   input      static, high at vdd selects full-rate (2.0 mS), low selects
                   low-power (1.0 mS)
tail    output     cascoded tail sink for one CML stage
vtail   output     filtered sink gate line, for at most two further tails
vcascn  output     nMOS cascode bias that goes with vtail
======  =========  ==============================================================

bias_core also brings out src, the top of its source string, which the model's
block simulation uses to measure the string. It has no connection at the top
level.

3. Operating conditions
=======================

The generator is specified under the conditions in this table.

=========================  ======================================================
Condition                  Value
=========================  ======================================================
Supply                     1.08 V to 1.32 V
Temperature                -40 C to 105 C
en and range levels        0 V and vdd, driven through up to 1 kOhm
Supply ramp                1 us to 10 ms from 0 V
Load on tail               one CML pair of 2 x 8 units (12 um / 2 um, 2 fingers
                           each) with rppd loads of 4 um x 12 um to vdd
Load on vtail and vcascn   at most two further sinks of the tail's size
=========================  ======================================================

The corners are tt (1.2 V, 27 C), mos_slow (ss at 1.08 V and -40 C),
mos_fast (ff at 1.32 V and 105 C), both with typical passives, and slow and fast
(the same with passives and bipolars at their worst and best). The full-rate gm
row over corners also sweeps supply and temperature at tt, mos_slow and
mos_fast.

4. Electrical characteristics
=============================

Every row of the specification and the project's own rows are listed below with
their limit and their minimum, typical and maximum over the corners of run
R4. Typical is the value at tt, at 27 C and 1.2 V where the row sweeps them, and
otherwise the worst over the ramps and ranges that the row runs at tt. In every
bench bias_core and bias_startup are simulated from their drawn and extracted
layouts (capacitance only) and the other blocks from their schematics, so
"extracted" in the last column means that mix. "model" marks the model's own
prediction.

.. include:: characteristics.rst

Replica gm is the mean of the two bench-pair devices' own gm at balance. The
stage transconductance through RL is about 5% lower and is not replica gm. The
sigma row is sigma over mean of 50 fixed-seed mismatch samples at tt. The noise
row comes from .noise at the live operating point.

Replica gm against temperature at 1.2 V is plotted below for the MOS corners,
from `make curves` of 2026-12-25, run on the start-up before its last change
(section 6). Over -40 C to 105 C it falls by about 6% in both ranges, because
the rppd string's resistance rises and the unit device moves toward weak
inversion as it warms. The range ratio stays within 1.995 to 2.024.

.. image:: plots/gm_temperature.png

The delivered tail current against supply is plotted below from the same run.
It changes by at most 1.04% over 1.08 V to 1.32 V at these corners.

.. image:: plots/tail_supply.png

The tail current noise spectrum at tt, full-rate, is plotted below from the
same run. The RC filter's pole lies near 130 kHz, so at 1 MHz the filter
resistor's own thermal noise and the sink's channel noise dominate.

.. image:: plots/tail_noise.png

5. Mismatch
===========

The sigma of replica gm over 50 fixed-seed mismatch samples at tt, full-rate,
untrimmed, is 0.92% of its mean against a limit of 2% in run R4. The histogram
below comes from `make curves` of 2026-12-25, run on the start-up before its
last change (section 6), and reads 0.90% of a mean of 1.9946 mS, with samples
from 1.958 mS to 2.031 mS. The start-up changed between the two runs, and the
cause of their 0.02-point difference was not traced. The K:1 array is
common-centroid with dummies, and the mirror copies are 72 um^2 each. The
histogram is plotted below.

.. image:: plots/gm_mismatch.png

6. Start-up
===========

After a supply ramp from 0 V the start-up senses the core's cascode current.
While it is below the live level, a kick device pulls current from pg into ng
and pulls vcascp low, which starts both the mirror and its cascodes. A timer
then holds the filter bypass on for about 2 us at full-rate and 3.5 us in
low-power, so the filtered tail gate starts at the reference's voltage. The
bypass driver's pull-down runs through a copy of the sense diode, so it draws
no more than one sense current while dly rises slowly. Once running, the
start-up draws at most 0.175 uA (fast, full-rate, 1 ms ramp, run R4). Under
mismatch, 20 fixed-seed samples at fast, full-rate, after a 1 us ramp, read
0.169 uA to 0.180 uA with a sigma of 0.0028 uA (`signoff sim
signoff/gondola_bias.toml startup_branch --corner fast --samples 20` on commit
c96271b, 2026-12-25), against the 0.5 uA limit.

The start-up rows of section 4 cover 1 us and 1 ms ramps at every corner in
both ranges. A 10 ms ramp is run outside CI by `make ramps` at the slow and
fast corners, and its figures are recorded in the design notes. The tail
current after ramps of 1 us, 1 ms and 10 ms at tt is plotted below, from the
`make ramps` of 2026-12-25 on commit c96271b.

.. image:: plots/startup_ramps.png

7. Power-down
=============

With en low, the enable inverter drives en_b high, which clamps ng, vcascc,
vcascn and vtail to vss and pulls pg to vdd, so every branch is off. The
currents with en low are listed in this table, from `signoff sim
signoff/gondola_bias.toml powerdown` at the five corners on commit c96271b,
2026-12-25.

==========  ====================  ===================
Corner      Supply current        Tail pin current
==========  ====================  ===================
tt          21 nA                 141 nA
mos_slow    0.2 nA                0.8 nA
slow        0.2 nA                0.8 nA
mos_fast    0.96 uA               6.9 uA
fast        0.97 uA               6.9 uA
==========  ====================  ===================

The tail pin current with en low is the subthreshold leakage of the 640 um wide
sink at zero gate voltage, and it grows to several microamperes at ff and
105 C. A user that needs a lower off current must open the CML stage's own
supply as well. After en rises, the tail is within 5% of its former value
5 us later at every corner (row en_toggle).

8. Limits of use
================

vtail and vcascn may drive at most two further sinks of the tail's own size
(640 um / 2 um under 640 um / 1 um), each loaded like the bench's CML pair. With
two further tails the start-up still settles within 5% 5 us after a 1 us ramp
(row startup_loaded). Three or more further tails were not simulated, and
each adds the gate capacitance of a 640 um sink to the filtered line. vtail is
a high-impedance node behind 40 kOhm, so the further sinks should sit close to
the generator.

en and range must be driven between 0 V and vdd. An en high level below vdd
leaves the core's disable pMOS partly on and moves the tail current.

9. Model
========

model/gondola_bias_model.py predicts replica gm, the tail noise and the start-up
time from block simulations at the same corner. The model bench
(benches/model.py) runs those block simulations through the sign-off's own
header and cell netlists, so the drawn core is simulated extracted, then runs
the whole circuit at the same temperatures and prints the worst difference.

The model starts from the unit device's gm at the square law, 2(1 - 1/sqrt(K))/R,
and adds these terms.

=========================  ======================================================
Term                       Source
=========================  ======================================================
R(T)                       both string parts of the drawn core, measured through
                           its src and rmid pins, fitted with TC1 and TC2
K                          unit and wide-branch currents of the drawn core at
                           equal gate voltage, with the wide branch's drain set by
                           a copy of the vcascc diodes
Body effect, 1/(1 + m)     the wide branch's gate shift with its source raised
Moderate inversion         EKV fit of the unit device over the currents that the
                           loop spans
Range switch               on-resistance and leakage of bias_range against the
                           tap voltage, at each temperature
Mirror chain               delivered tail over 16 core currents, from bias_tail
                           and bias_cascode fed by copies of the core's devices
Bench pair                 EKV fit of the bench pair's gm against tail current
=========================  ======================================================

The model's replica gm against the transistors' at tt in run R4 is given in
this table, at three of the five temperatures of the sweep.

===========  ================  ====================  ================  ====================
Temperature  Full-rate, model  Full-rate, extracted  Low-power, model  Low-power, extracted
===========  ================  ====================  ================  ====================
-40 C        2.0614 mS         2.0556 mS             1.0274 mS         1.0256 mS
27 C         2.0063 mS         1.9986 mS             0.9956 mS         0.9933 mS
105 C        1.9332 mS         1.9230 mS             0.9631 mS         0.9546 mS
===========  ================  ====================  ================  ====================

The worst error over the sweep, in both ranges, is 0.89% at tt, 0.88% at
mos_slow, 0.49% at mos_fast, 0.85% at slow and 0.45% at fast (run R4), against
the 3% limit of the model_agreement row. The model also predicts the tail
noise at 1 MHz, 24.8 pA/rtHz at tt against 27.6 pA/rtHz from .noise, and the
start-up time after vdd passes 1.08 V: 0.96 us for a 1 us ramp at tt and zero
for 1 ms and 10 ms ramps, because the tail is within 5% of its final value at
about 0.8 V of supply. `make ramps` confirms the 10 ms case at slow and fast.

The noise estimate takes the core as a loop whose gain is the wide branch's
degenerated transconductance over the unit device's gm, and passes its noise,
the reference branch's and the filter resistor's through the measured filter
pole to the sink. It includes thermal noise only.

10. Layout
==========

bias_core and bias_startup are drawn and extracted. Their sizes are listed in
this table.

============  ===================  =============  =================================
Cell          Size                 Area           Matching
============  ===================  =============  =================================
bias_core     51.5 um x 76.1 um    3919 um^2      5 x 5 common-centroid K:1 array
                                                  with a dummy ring, ABBA mirror,
                                                  interleaved string with end
                                                  dummies
bias_startup  193.5 um x 18.3 um   3532 um^2      none needed
============  ===================  =============  =================================

bias_cascode, bias_range and bias_tail are not drawn. The tail's filter
capacitor (four cap_cmim of 60 um x 60 um) dominates its area. The drawn cells
are plotted below by `make plots` (layout/plot.py) from the GDS that `make
layout` drew on commit c96271b.

.. image:: plots/bias_core.png

.. image:: plots/bias_startup.png

11. Open items
==============

One item stands open in signoff/pending. The plan asks for 50 mV of Vds - Vdsat
on every core and tail device, and at ff and 105 C the diode-side pMOS stack of
the core has less than 100 mV of room in this topology. The best sizing of
three leaves xpc2 at +2.4 mV (mos_fast, 105 C, 1.32 V), xm2a at -18 mV
(mos_fast, 105 C, 1.08 V) and xmc2 at -11 mV (mos_slow, 105 C, 1.08 V), and the
tail diode and sink at -23 mV and -7 mV (mos_fast, 105 C, 1.08 V), from
`make margins` on commit a0f9601. The margins are taken on the schematic only,
because extraction renumbers the drawn core's devices. Every row of section 4 is met at
those points. The analysis and the three attempts are in the design notes,
section 4.

These parts were not run. Three or more further tails on vtail and ramps longer
than 10 ms were not simulated, and en high levels below vdd lie outside the
limits of use of section 8. The model's noise figure is
an estimate of thermal noise only.
