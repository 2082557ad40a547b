=======================================
Gondola-Bias constant-gm bias generator
=======================================

1. Description
==============

Gondola-Bias biases the CML stages of a 1.2 V optical-link transceiver in IHP
SG13G2. It holds the transconductance of each stage's input device (replica gm)
at 2.0 mS in full-rate range, 1.0 mS in low-power range or 0.5 mS in
quarter-rate range over process, a 1.08 V to 1.32 V supply and -40 C to
105 C, so the stage's gain gm*RL tracks its rppd load. The circuit is built
of sg13_lv MOS, rppd resistors and cap_cmim capacitors, and it contains no
clocked or synthesised logic.

A K:1 beta-multiplier core (K = 8) sets gm = 2(1 - 1/sqrt(K))/R on its unit nMOS,
where R is an rppd string. Every CML input device is a copy of N = 3 units at the
unit's length and current density, so it inherits the unit's gm times N. The
unit is 10 um / 0.55 um in two fingers, so every CML device that the IP biases
is 0.55 um long (section 8). The string has three parts of 5, 6 and 13 equal
segments. The range and quarter pins decode to two nMOS switches in
bias_range, which short the string at rmid in full-rate and at rlow in
low-power and leave the whole of it in quarter-rate, where the core runs near
weak inversion. A
wide-swing generator biases the pMOS cascodes of the core mirror, the
wide-branch nMOS cascode and the tail cascode. The tail mirror delivers 6 unit
currents through a cascoded sink whose gate line is RC-filtered, and the
start-up kicks the core out of its zero-current state, bypasses the filter
until the reference has settled and again for one timer period after every
change of range, and speeds the filter's charge after power-up with a short
boost into the reference diode.

The blocks are shown below.

::

              en  range, quarter (static pins)
               |    |
     +---------v----|-------+  pg, ng, vcascp  +-----------------------+
     | bias_startup |       |  kick at zero I  | bias_core             |
     | sense, kick, |       |----------------->| K:1 beta multiplier,  |
     | bypass timer |       |<-----------------| cascoded pMOS mirror, |
     | re-arm, vref |       |  sense           | wide-branch cascode   |
     | boost        |       |                  +--+--------+-----------+
     +--------+-----|-------+        rmid, rlow   |        | pg, ng
              |  +--v-----------+                 |        |
              |  | bias_range   |<----------------+   +----v------------+
              |  | decode, two  |                     | bias_cascode    |
              |  | nMOS shorts  |                     | vcascp, vcascn, |
              |  +--------------+                     | vcascc          |
              | bypass, vref          pg, vcascp,     +----+------------+
              |                       vcascn               |
     +--------v--------------------------------------------v--+
     | bias_tail: reference diode, RC gate filter with bypass, |--> tail
     | cascoded sink of 6 unit currents                        |--> vtail, vcascn
     +---------------------------------------------------------+

en, range and quarter are static pins. They are decoded inside the blocks by
static CMOS gates (the enable inverter and the re-arm gate of bias_startup,
the range decode of bias_range), so the IP has no logic bench, no logic flow
and no logic fault.

2. Ports
========

The top level, circuits/gondola_bias.spice, has these ports.

=======  =========  ==============================================================
Port     Direction  Description
=======  =========  ==============================================================
vdd      supply     1.08 V to 1.32 V
vss      ground     substrate and return
en       input      static, high at vdd enables the generator, low turns every
                    branch off
range    input      static, high at vdd selects full-rate (2.0 mS), low selects
                    low-power (1.0 mS) or quarter-rate
quarter  input      static, with range low, high at vdd selects quarter-rate
                    (0.5 mS); no effect with range high
tail     output     cascoded tail sink for one CML stage
vtail    output     filtered sink gate line, for at most two further tails
vcascn   output     nMOS cascode bias that goes with vtail
=======  =========  ==============================================================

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
en, range, quarter levels  0 V and vdd, driven through up to 1 kOhm
Supply ramp                1 us to 10 ms from 0 V
Load on tail               one CML pair of 2 x 3 units (10 um / 0.55 um, 2
                           fingers each) with rppd loads of 4 um x 12 um to vdd
Load on vtail and vcascn   at most two further sinks of the tail's size
=========================  ======================================================

The corners are tt (1.2 V, 27 C), mos_slow (ss at 1.08 V and -40 C),
mos_fast (ff at 1.32 V and 105 C), both with typical passives, and slow and fast
(the same with passives and bipolars at their worst and best). The full-rate
and quarter-rate gm rows over corners also sweep supply and temperature at tt,
mos_slow and mos_fast.

4. Electrical characteristics
=============================

Every row of the specification and the project's own rows are listed below with
their limit and their minimum, typical and maximum over the corners of run
R26, the clean-clone .ci/run of 2026-12-27 on commit b73af1e, after the
start-up's sense diode was redrawn. Run R27, the same on commit ca3a1ed,
gives the same table. Typical is the
value at tt, at 27 C and 1.2 V where the row sweeps them, and otherwise the
worst over the ramps and ranges that the row runs at tt. In every bench all
five leaf cells are simulated from their drawn and extracted layouts
(capacitance only), and the estimated wire loads of the nets between the
blocks stay in the top level. "model" marks the model's own prediction.

.. include:: characteristics.rst

Replica gm is the mean of the two bench-pair devices' own gm at balance. The
stage transconductance through RL is about 7% lower and is not replica gm. The
sigma row is sigma over mean of 50 fixed-seed mismatch samples at tt. The noise
row comes from .noise at the live operating point.

The quarter-rate rows, the kick release row and the stage gain-bandwidth rows
are the project's own. The quarter-rate mismatch row has a limit of 5% and a
goal of 3%, because the core runs near weak inversion there, where its
current follows the K:1 threshold offset more steeply. The bench stage, a CML
pair of 2 x 3 units with its rppd loads, drives a second copy of itself whose
tail is a second sink on vtail and vcascn. A 2 mV differential step with a
5 ps edge through the 50 Ohm drive gives the gain from the settled outputs and
the bandwidth from the 10% to 90% rise time, inside the powered transient after
the live check. At tt the stage reads a gain of 1.479 and a bandwidth of
1.207 GHz, 1.784 GHz of gain-bandwidth against a row of at least 1.4 GHz, and
over supply and temperature at tt, mos_slow and mos_fast it stays within
0.931 to 1.037 of that (run R18). The goal of 2.5 GHz is not met and stands in
signoff/pending (section 11).

Replica gm against temperature at 1.2 V is plotted below for the MOS corners in
the three ranges, from `make curves` of 2026-12-26 on commit d3400b4. Over -40
C to 105 C it falls by 4.0% to 4.7% at full-rate, by 5.1% to 5.4% in low-power
and by 3.2% to 6.2% in quarter-rate, because the rppd string's resistance rises
and the unit device moves toward weak inversion as it warms. In quarter-rate at
mos_fast, gm turns up again above 65 C, by 0.4% at 105 C. The model, which
carries the leakage of the off range switches, follows it within 0.23% (section
9); the rise was not broken down further. The ratio to low-power stays within
1.998 to 2.037 and the ratio to quarter-rate within 3.869 to 4.021.

.. image:: plots/gm_temperature.png

The delivered tail current against supply is plotted below from the same run,
its line bench rerun with the same circuits once the bench printed the
quarter-rate change as well. It changes by at most 1.94% over 1.08 V to 1.32 V
at these corners (mos_slow, full-rate), and by at most 1.49% in quarter-rate
(mos_fast).

.. image:: plots/tail_supply.png

The tail current noise spectrum at tt, full-rate, is plotted below from the
same run. The RC filter's pole lies near 140 kHz, so at 1 MHz the filter
resistor's own thermal noise and the sink's channel noise dominate.

.. image:: plots/tail_noise.png

5. Mismatch
===========

The sigma of replica gm over 50 fixed-seed mismatch samples at tt, untrimmed,
is 1.34% of its mean at full-rate against a limit of 2%, and 1.86% in
quarter-rate against the project's limit of 5% and goal of 3% (run R26).
Before the start-up's sense diode was redrawn the same seeds read 1.59% and
2.38% (run R18): the start-up now holds more devices, so every device after
it in the netlist (the cascode generator, the range switch, the tail and the
bench pair) takes other draws from the same seeds, and the two sets are two
samples of one spread, 50 parts each. The histograms below are of the R18
draws, from `make curves` of 2026-12-26 on commit d3400b4, and read 1.593%
of a mean of 1.9935 mS at full-rate and 2.384% of a mean of 0.5024 mS in
quarter-rate (sigma with n - 1); `make curves` was not rerun. Most of the sigma is the K:1 threshold
offset of the 0.55 um unit, whose length the link sets (section 8); in
quarter-rate the core runs near weak inversion, where its current follows
that offset more steeply. The K:1 array is common-centroid with dummies, and
the mirror devices are 180 um^2 each.

.. image:: plots/gm_mismatch.png

6. Start-up
===========

After a supply ramp from 0 V the start-up senses the core's cascode current.
While it is below the live level, a kick device pulls current from pg into ng
and pulls vcascp low, which starts both the mirror and its cascodes. The kick
lets go at a sense current well below that of quarter-rate, the lowest range:
copies of the core and the start-up held at the live quarter-rate point let
go at 0.077 to 0.190 of the live mirror current over the five corners, the
largest at slow (row kick_release_quarter, run R26), and at most 0.317 over
every crossing of 1.08 V and 1.32 V with -40 C and 105 C at the five corners
in every range, again at slow, -40 C, 1.32 V in quarter-rate (`make
kick_margin` on commit d7e8583; at most 0.125 in low-power and 0.044 in
full-rate).

The sense diode is four units in series and the kick mirror 30 of the same
units in parallel, so a part's threshold mismatch moves that share with a
sigma of 0.19 in its logarithm at the worst crossing (0.09 to 0.21 over the
20 crossings, 20 samples each). There the share's geometric mean, 0.30, lies
about six sigma below a share of 1, where the kick would stay on. Under
fixed-seed mismatch the kick lets go at 0.399 at most in quarter-rate over
20 samples at each of the 20 crossings, and at 0.159 in low-power and 0.056
in full-rate over 20 samples at slow and mos_slow, -40 C, 1.32 V, where the
share is largest (the same run; one quarter-rate sample, mos_slow, -40 C,
1.08 V, gave no share there because the bench's fine sweep missed a sharp
crossing, and reads 0.153 with the sweep mended on commit b73af1e). At ss,
-40 C, 1.32 V with typical passives 20 samples read 0.191 to 0.362 in run
R26 (row kick_release_crossing_quarter, which `make startup_mismatch` now
runs at 40 samples from crossings/startup_crossing.toml; see below).

Once the kick lets go, a timer holds the filter bypass on, so the filtered
tail gate starts at the reference's voltage, and a short boost of about six tenths of the reference current
charges the filter while it runs. The boost has a timer of its own that
integrates the mirror current from power-up, so it ends near where the
reference alone would have charged the filter in every range. After a 1 us
ramp at tt the bypass is above 0.6 V, half the supply, from 0.62 us to
2.31 us at full-rate, to 4.99 us in low-power and to 11.69 us in
quarter-rate (the start-up bench's tt decks with 1 us ramps, written by `signoff sim` on
commit 538f3fa and rerun by ngspice on 2026-12-26 with the bypass node saved). The bypass driver's pull-down runs through a device
at the sense diode's W/L, so it draws about one sense current while its
timer rises slowly.

Every edge of range or quarter re-arms the bypass for one timer period,
because the filtered gate would otherwise take more than 5 us to fall to the
quarter-rate level. Each pin is compared with a copy of itself delayed by
about 8 ns, and a static CMOS gate empties the timer capacitor while they
differ. The six changes between the three ranges settle within 0.083% of the
new value 5 us after the change (row range_change, mos_fast, run R18).

Once running, the start-up draws at most 0.207 uA (fast, full-rate, 1 ms ramp,
run R26), and at most 0.178 uA in quarter-rate. Under mismatch, 20 fixed-seed
samples at fast read 0.200 uA to 0.216 uA with a sigma of 0.0045 uA (`signoff
sim signoff/gondola_bias.toml startup_branch --corner fast --samples 20` on
commit d7e8583, 2026-12-27), against the 0.5 uA limit. In quarter-rate at
slow transistors, typical passives, -40 C and 1.32 V, where the sense is
smallest against the kick's pull-up, 40 fixed-seed samples after a 1 us ramp
draw 0.092 uA to 0.100 uA and settle within 0.071% (`make startup_mismatch`
on commits d7e8583 and ca3a1ed, crossings/startup_crossing.toml). In the
same run on ca3a1ed the kick release row reads 0.191 to 0.362 in 38 of the
40 samples and gives no share in samples 22 and 36: the fresh operating
point at the start of the bench's fine sweep lands with the kick on next to
the crossing, so that sweep never crosses the 1% level. It is a fault of the
bench, listed in signoff/pending.

The start-up rows of section 4 cover 1 us and 1 ms ramps at every corner in
every range. A 10 ms ramp is run outside CI by `make ramps` at the slow and
fast corners, and its figures are recorded in the design notes. The tail
current after ramps of 1 us, 1 ms and 10 ms at tt is plotted below, from the
`make ramps` of 2026-12-26 on commit b7abedf. At the slow and fast corners a
10 ms ramp gives a settle_pct of at most 1.60% (fast, full-rate) and a
start-up branch current of at most 0.206 uA (fast, full-rate), 0.229 uA in
full-rate with quarter held high and 0.148 uA in quarter-rate. `make ramps`
was not rerun after the sense diode was redrawn (commit d7e8583), so these
10 ms figures and the plot are those of the single sense diode.

.. image:: plots/startup_ramps.png

7. Power-down
=============

With en low, the enable inverter drives en_b high, which clamps ng, vcascc,
vcascn and vtail to vss and pulls pg to vdd, so every branch is off. The
currents with en low are listed in this table, from `signoff sim
signoff/gondola_bias.toml powerdown` at the five corners on commit 538f3fa,
2026-12-26, with every cell extracted.

==========  ====================  ===================
Corner      Supply current        Tail pin current
==========  ====================  ===================
tt          19 nA                 105 nA
mos_slow    0.44 nA               0.54 nA
slow        0.44 nA               0.54 nA
mos_fast    1.23 uA               5.1 uA
fast        1.24 uA               5.1 uA
==========  ====================  ===================

The tail pin current with en low is the subthreshold leakage of the 480 um wide
sink at zero gate voltage, and it grows to several microamperes at ff and
105 C. A user that needs a lower off current must open the CML stage's own
supply as well. After en rises, the tail is within 5% of its former value
5 us later at every corner (row en_toggle).

8. Limits of use
================

The unit device is an sg13_lv nMOS of 10 um / 0.55 um in two fingers, and
every CML input device that the IP biases must be a copy of N = 3 such units
at the same length, finger width and current density, each drawing half the
delivered tail. The generator holds the gm of that copy, not of a device of
another length or density: a device of another length sees a different
threshold and mobility over process and temperature, and its gm is not
held. The unit length therefore sets the stage's speed. The bench stage on
these devices has a gain-bandwidth of 1.784 GHz at tt (section 4), and a link
that needs more must not shorten its devices below the unit's length without
a new unit.

The bench stage's rppd loads (4 um x 12 um, near 1 kOhm) do not change with
the range, so its differential gain gm*RL falls with replica gm. The gains at
tt, 1.2 V and 27 C, which the gm bench reads in every range from its +-2 mV
steps (run R23), are given in this table.

============  ==========  =================  ============================
Range         Replica gm  Bench stage gain   Loads for the full-rate gain
============  ==========  =================  ============================
full-rate     2.0 mS      1.479              the bench's
low-power     1.0 mS      0.756              twice the bench's
quarter-rate  0.5 mS      0.392              four times the bench's
============  ==========  =================  ============================

A chain of stages with a gain below one loses its signal, so a link keeps
its gain in low-power and quarter-rate only by scaling its loads with the
range, as in the last column. The tail current falls faster than gm (333.6 uA,
115.7 uA and 45.1 uA at tt in the same run), so with the scaled loads the
swing I*RL is about 0.69 of the full-rate swing in low-power and 0.54 in
quarter-rate.

vtail and vcascn may drive at most two further sinks of the tail's own size
(480 um / 2 um under 480 um / 1 um), each loaded like the bench's CML pair. With
two such further tails the start-up still settles within 5% 5 us after a 1 us
ramp (rows startup_loaded and startup_loaded_quarter, at most 0.052% and
0.097% in run R26). Three or more further
tails were not simulated, and each adds the gate capacitance of a 480 um sink
to the filtered line. vtail is a high-impedance node behind 40 kOhm, so the
further sinks should sit close to the generator.

en, range and quarter must be driven between 0 V and vdd. An en high level
below vdd leaves the core's disable pMOS partly on and moves the tail current.
A change of range or quarter re-arms the filter bypass for one timer period,
about 1.7 us at full-rate, 4.4 us in low-power and 11 us in quarter-rate at
tt (section 6),
during which the tail line is unfiltered; the tail is within 5% of its new
value 5 us after every change (row range_change).

9. Model
========

model/gondola_bias_model.py predicts replica gm, the tail noise and the start-up
time from block simulations at the same corner. The model bench
(benches/model.py) runs those block simulations through the sign-off's own
header and cell netlists, so every drawn cell is simulated extracted, then runs
the whole circuit at the same temperatures and prints the worst difference.

The model starts from the unit device's gm at the square law, 2(1 - 1/sqrt(K))/R,
and adds these terms.

=========================  ======================================================
Term                       Source
=========================  ======================================================
R(T)                       the three string parts of the drawn core, measured
                           through its rmid, rlow and src pins, fitted with TC1
                           and TC2
K                          unit and wide-branch currents of the drawn core, at
                           the gate where the wide branch carries the core
                           current, with pg and vcascc made by the circuit's own
                           cells
Body effect, 1/(1 + m)     the wide branch's gate shift with its source raised
Moderate and weak           EKV fit of the unit device over the currents that the
inversion                  loop spans, which carries gm*R toward ln K/(1 + m)
                           in quarter-rate
Range switches             on-resistance of both switches, and the leakage of
                           each off switch at its own tap, of bias_range at each
                           temperature
Mirror chain               delivered tail over 6 core currents, from bias_tail
                           and bias_cascode fed by a copy of the core
Bench pair                 EKV fit of the bench pair's gm against tail current
=========================  ======================================================

The model's replica gm against the transistors' at tt in run R18 is given in
this table, in mS, at three of the five temperatures of the sweep.

===========  =========  =========  =========  =========  ============  ============
Temperature  Full-rate  Full-rate  Low-power  Low-power  Quarter-rate  Quarter-rate
             model      extracted  model      extracted  model         extracted
===========  =========  =========  =========  =========  ============  ============
-40 C        2.0330     2.0333     1.0148     1.0146     0.5176        0.5170
27 C         2.0009     2.0016     0.9922     0.9922     0.5047        0.5045
105 C        1.9449     1.9456     0.9607     0.9606     0.4886        0.4889
===========  =========  =========  =========  =========  ============  ============

The worst error over the sweep at full-rate and low-power, the specification's
model_agreement row, is 0.037% at tt, 0.028% at mos_slow, 0.050% at mos_fast,
0.029% at slow and 0.049% at fast, and in quarter-rate 0.105%, 0.098%, 0.227%,
0.102% and 0.178% (run R18), against 3% in both rows. The model also predicts
the tail noise at 1 MHz, 23.6 pA/rtHz at tt against 24.6 pA/rtHz from .noise,
and the start-up time after vdd passes 1.08 V: 0.49 us for a 1 us ramp at tt
and zero for 1 ms and 10 ms ramps, because the tail is within 5% of its final
value below 1.08 V of supply.

The noise estimate takes the core as a loop whose gain is the wide branch's
degenerated transconductance over the unit device's gm, and passes its noise,
the reference branch's and the filter resistor's through the measured filter
pole to the sink. It includes thermal noise only.

10. Layout
==========

All five leaf cells are drawn and extracted, and every bench of section 4
simulates their extracted netlists (capacitance only). Their sizes, from the
GDS that `make layout` drew on commit 538f3fa and for bias_startup on commit
d7e8583, are listed in this table.

============  ===================  =============  =================================
Cell          Size                 Area           Matching
============  ===================  =============  =================================
bias_core     99.8 um x 50.8 um    5070 um^2      5 x 5 common-centroid K:1 array
                                                  with a dummy ring, ABBA mirror,
                                                  three string parts on one
                                                  centroid with end and centre
                                                  dummies
bias_startup  391.2 um x 27.9 um   10935 um^2     sense diode's four units in
                                                  series beside the kick
                                                  mirror's 30 of the same size
bias_cascode  31.8 um x 34.1 um    1084 um^2      every copy at the finger of the
                                                  device that it copies, at the
                                                  core's orientation
bias_range    27.9 um x 11.1 um    309 um^2       none needed
bias_tail     131.9 um x 155.0 um  20448 um^2     sink and reference diode in one
                                                  row of equal fingers with the
                                                  diode's fingers symmetric about
                                                  its middle and a dummy at each
                                                  end, pMOS copy drawn like the
                                                  core's mirror
============  ===================  =============  =================================

The five cells together take 37,172 um^2, and the tail's filter capacitor,
four cap_cmim of 60 um x 60 um in a 2 x 2 block, is 14,400 um^2 of it. The
pMOS mirror of the core has five two-finger groups a side, so its two devices
cannot share one centroid, and their centroids lie 0.95 um apart. The tail's
48 sink fingers and 4 diode fingers (10 um / 2 um) share one row of 54 with an
all-vss dummy at each end. The diode's fingers form two pairs whose drains sit
at columns 14 and 40 of the row, mirrored about its middle, so both devices
centre on the row's middle. The sink cascode is a second row of 48 fingers
above. The string of the core is one row of 25 slots: the five upper, six
middle and thirteen lower segments are interleaved about a dummy in the
middle slot, so all three parts share its centroid exactly. The cells are
plotted below by `make plots` (layout/plot.py) from the same GDS.

.. image:: plots/bias_core.png

.. image:: plots/bias_startup.png

.. image:: plots/bias_cascode.png

.. image:: plots/bias_range.png

.. image:: plots/bias_tail.png

11. Open items
==============

Three items of the design stand open in signoff/pending, besides the later
sections of the plan that are not built yet (the laser driver's reference and
the drawn macro with its integration views). Two more rows there concern the
benches and CI rather than the circuit: the kick release bench's fresh start
under mismatch (section 6) and the time of .ci/run in run R27, 1884 s against
1800 s on a machine that ran `make typical` 1.55 times slower than the day
before.

The plan asks for 50 mV of Vds - Vdsat on every core and tail device. In `make
margins` on commit ca185ae (schematic only, because extraction renumbers the
drawn core's devices) the tail cascode xntc reads -42 mV and xmc2 -18 mV at
mos_slow, 105 C, 1.08 V, xm2a -16 mV and the tail diode xnr -12 mV at
mos_fast, 105 C, 1.08 V, xpc2 -7 mV at mos_fast, 105 C, 1.32 V, and xp2
+11 mV at slow, -40 C, 1.08 V. In quarter-rate, where the core and tail run
near weak inversion and PSP's Vdsat stays a few Ut whatever the current, the
tail diode xnr reads -50 mV, xm2a -47 mV, the sink xnt -20 mV and xpc2 -19 mV
at mos_fast, 105 C (`make margins` with quarter = 1 on commit b443927, schematic
only). Every row of section 4 is met at those points. The analysis and the
attempts are in the design notes, sections 4 and 13.

In quarter-rate at mos_fast, replica gm rises from 0.5045 mS at 65 C to
0.5065 mS at 105 C (1.2 V), where every other curve of section 4 falls. The
off range switches' leakage gives 39% to 55% of the rise and the tail diode
xnr in deep weak inversion the rest (schematic runs on commit a834b79, design
notes, section 13). Every row is met; the mend, a cascode bias that gives xnr
the sink's drain voltage, changes bias_tail and is not built.

The project's goal of 2.5 GHz for the stage gain-bandwidth is not met: the
stage reads 1.784 GHz at tt on the 0.55 um unit (run R18). A 0.5 um unit gave 2.048 GHz
but a mismatch sigma of 1.72% in the row's 50 extracted samples, above the
1.5% aim that keeps room under the 2% row, and more unit current to buy the
sigma back would leave the 200 uA overhead row.

These parts were not run. Three or more further tails on vtail and ramps longer
than 10 ms were not simulated, and en high levels below vdd lie outside the
limits of use of section 8. The model's noise figure is an estimate of thermal
noise only.
