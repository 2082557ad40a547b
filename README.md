# Gondola-Bias

## 1. Design

Gondola-Bias is a constant-gm bias generator in IHP SG13G2 for the CML receiver
and driver stages of a 1.2 V optical-link transceiver. It holds the replica gm of
each stage device at 2.0 mS in full-rate range, 1.0 mS in low-power range and
0.5 mS in quarter-rate range, over process, 1.08 V to 1.32 V and -40 C to 105 C. The circuit is hand-written SPICE
of sg13_lv MOS, rppd resistors and cap_cmim capacitors.

A K:1 beta-multiplier (K = 8) sets gm = 2(1 - 1/sqrt(K))/R on its unit nMOS, and
every CML device is a copy of N = 3 units at the same length and current density.
The unit is an sg13_lv nMOS of 10 um / 0.55 um in two fingers, and its length is
a limit of use: it is the length of every CML device that the IP biases, and it
gives the bench stage, driving a copy of itself, a gain-bandwidth of
1.784 GHz at tt (run R18). The range and quarter pins set how much of the rppd
string forms R: bias_range shorts it at rmid in full-rate and at rlow in
low-power, and leaves all of it in quarter-rate, where the core runs near weak
inversion. The tail mirror delivers 6 unit currents through a cascoded sink
whose gate line is RC-filtered. The start-up bypasses that filter until the
reference has settled, again after every change of range, and boosts the
filter's charging current after power-up.

All five leaf cells are drawn, each by one klayout.db script, and every bench
simulates them from their extracted netlists. The K:1 units sit in a
common-centroid array inside a ring of dummies, the pMOS mirror is
interdigitated, and the rppd string is twenty-four equal segments in three
parts, interleaved in one row of 25 slots around a centre dummy so that all
three parts share a centroid. The schematic writes the same 24 segments. The tail's sink and its reference diode share one row of equal
fingers, the diode's fingers placed symmetrically about the row's middle, and
its gate filter of four cap_cmim is a 2 x 2 block above the rows. There is no
clocked or synthesised logic, because en, range and quarter are static pins
decoded by static CMOS gates inside the blocks.

The signal flow is shown below.

```
          en  range, quarter (static pins)
           |    |
   +-------v----|---------+  pg, ng, vcascp   +-----------------------+
   | bias_startup|         |  kick at zero I   | bias_core             |
   | sense, kick,|         |------------------>| K:1 beta-multiplier,  |
   | bypass timer|         |<------------------| cascoded pMOS mirror, |
   | re-arm,     |         |  sense           | wide-branch cascode   |
   | vref boost  |         |                   +--+--------+----------+
   +-------+-----|---------+           rmid, rlow |        | pg, ng
           |  +--v-----------+                   |        |
           |  | bias_range   |<------------------+    +---v-------------+
           |  | decode, two  |                        | bias_cascode    |
           |  | nMOS shorts  |                        | vcascp, vcascn, |
           |  +--------------+                        | vcascc          |
           | bypass, vref boost      pg, vcascp,      +---+-------------+
           |                         vcascn               |
   +-------v----------------------------------------------v-+
   | bias_tail: reference diode, RC gate filter with bypass,|--> tail
   | cascoded sink of 6 unit currents                       |--> vtail, vcascn
   +--------------------------------------------------------+
```

Two commands serve a new user, from the project's root in a fresh clone.

| Command | What it does |
|---------|--------------|
| `make typical` | draws the cells, then runs every bench with rows, the model bench included, once at tt, 1.2 V and 27 C, printing each row's figure |
| `make test` | the project's tests, as .ci/run calls them before the sign-off |

## 2. Results

The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and
maximum over the corners, the curves and the limits of use. The figures below
come from run R18, `signoff run signoff/gondola_bias.toml --only spec` of
2026-12-26 on commit b443927, at the corners tt, mos_slow, mos_fast, slow and
fast, with 50 fixed-seed mismatch samples. Run R19, the `bash .ci/run` in a
clean clone of commit 538f3fa with an empty HOME, gave the same values but
for the quarter-rate line row at slow and fast, which moved by less than 0.0001
points with the line bench's step cap, and the verdicts below. Run R20, the
same on commit adf8569 after the gm bench's ramp starts took a 10 ns step cap,
gave R19's values again but for gain_rel at mos_slow and mos_fast, which moved
by less than 0.0004, and the same verdicts. Run R23, the same on commit
32ffa89 with the cheaper benches, gave the figures of this table to the
digits shown, but for the quarter-rate model agreement, now 0.087% to 0.228%
because the references read quarter-rate at -40 C settled (design notes,
section 11), and the same verdicts. Run R26, the same on commit b73af1e after
the start-up's sense diode was redrawn (design notes, section 3), gave the
same figures to the digits shown but for the rows marked R26. Those carry
its figures: the start-up rows and the kick release moved with the new
sense, and the two sigma rows read lower because the start-up now holds more
devices, so every device after it in the netlist (the cascode generator, the
range switch, the tail and the bench pair) takes other draws from the same
fixed seeds. In every bench all five leaf cells are simulated from the
netlists extracted from their drawn layouts (capacitance only), with the
estimated wire loads of the nets between the blocks kept in the top level.
Replica gm is the mean of the two bench-pair devices' own gm at balance.

| Row | Limit | Worst in R18, or in the run named | Where | From |
|-----|-------|--------------|-------|------|
| Replica gm, full-rate, typical | 1.90 mS to 2.10 mS | 2.0016 mS | tt | extracted |
| Replica gm, full-rate, MOS corners, supply and temperature | 1.76 mS to 2.24 mS | 1.918 mS (1.918 to 2.060) | mos_slow, 105 C, 1.08 V | extracted |
| Ratio of full-rate to low-power gm | 1.84 to 2.16 | 2.017 (2.000 to 2.017) | tt | extracted |
| Sigma of replica gm under mismatch | 2% | 1.34% (R26) | tt, 50 samples | extracted |
| Tail settling from 5 us after 1.08 V | 5% | 1.55% | fast, full-rate, 1 ms ramp | extracted |
| Start-up branch current | 0.5 uA | 0.207 uA | fast, full-rate, 1 ms ramp | extracted |
| Tail change over 1.08 V to 1.32 V | 3% | 1.94% | mos_slow | extracted |
| Supply current apart from the tail | 200 uA | 178.7 uA | tt | extracted |
| Model against transistors, worst over -40 C to 105 C, full-rate and low-power | 3% | 0.050% (0.028 to 0.050) | mos_fast | model against extracted |
| Replica gm predicted by the model (own row) | 1.90 mS to 2.10 mS | 2.0009 mS | tt | model |
| Gain gm*RL over its typical value (stretch) | 0.92 to 1.08 | 0.971 (0.971 to 1.017) | fast | extracted |
| Tail current noise at 1 MHz (stretch, from .noise) | 60 pA/rtHz | 24.6 pA/rtHz | tt | extracted |
| Start with vcascp at vdd, 5 us after | 5% | 0.011% (R26) | slow | extracted |
| en toggle, 5 us after en rises | 5% | 0.045% (R26) | slow | extracted |
| Every change between the three ranges, 5 us after (own row) | 5% | 0.083% | mos_fast | extracted |
| Start-up with two further tails on vtail | 5% | 0.052% (R26) | mos_slow, low-power | extracted |
| Stage gain-bandwidth, typical (own row, goal 2.5 GHz) | at least 1.4 GHz | 1.784 GHz | tt | extracted |
| Stage gain-bandwidth over supply and temperature (own row) | 0.85 to 1.15 of typical | 0.931 (0.931 to 1.037) | mos_fast, 105 C, 1.08 V | extracted |
| Replica gm, quarter-rate, typical (own row) | 0.475 mS to 0.525 mS | 0.5045 mS | tt | extracted |
| Replica gm, quarter-rate, MOS corners, supply and temperature (own row) | 0.44 mS to 0.56 mS | 0.4782 mS (0.4782 to 0.5250) | mos_slow, 105 C, 1.08 V | extracted |
| Ratio of full-rate to quarter-rate gm (own row) | 3.68 to 4.32 | 3.865 (3.865 to 3.967) | mos_fast | extracted |
| Sigma of replica gm under mismatch, quarter-rate (own row, goal 3%) | 5% | 1.86% (R26) | tt, 50 samples | extracted |
| Tail settling from 5 us after 1.08 V, quarter-rate (own row) | 5% | 1.38% | mos_fast, 1 ms ramp | extracted |
| Start-up branch current, quarter-rate (own row) | 0.5 uA | 0.178 uA (R26) | fast, 1 us ramp | extracted |
| Start-up with two further tails, quarter-rate (own row) | 5% | 0.097% (R26) | mos_fast | extracted |
| Tail change over 1.08 V to 1.32 V, quarter-rate (own row) | 3% | 1.49% | mos_fast | extracted |
| Model against transistors, quarter-rate (own row) | 3% | 0.227% (0.098 to 0.227) | mos_fast | model against extracted |
| Mirror share at which the kick lets go, quarter-rate (own row) | 0.5 | 0.190 (0.077 to 0.190) (R26) | slow | extracted |
| Ratio at fs, -40 C, 1.2 V (kept from the crossings) | 1.84 to 2.16 | 2.001 | fs_cold | extracted |

Each drawn cell also passes its own configuration of kind analog in R19 and R26, with
zero DRC errors, an LVS match and its own rows on the extracted cell alone at
tt, slow and fast, at the limit of the row that it copies. The project's own
measurement of the kit's LU.b and wide-metal spacing rules (layout/rules.py)
finds no violation in any of the five cells.

| Cell | Size | Area | Own row | Worst in R19, or in the run named |
|------|------|------|---------|--------------|
| bias_core | 99.8 um x 50.8 um | 5070 um^2 | ratio to low-power, 1.84 to 2.16 | 2.017 at tt (2.000 to 2.017) |
| bias_core | | | ratio to quarter-rate, 3.68 to 4.32 | 3.893 at fast (3.893 to 3.967) |
| bias_startup | 391.2 um x 27.9 um | 10935 um^2 | tail settling after a 1 us ramp, 5% | 0.076% at slow, low-power (R26) |
| bias_startup | | | the same in quarter-rate, 5% | 0.074% at fast (R26) |
| bias_startup | | | start-up branch current after a 1 us ramp, 0.5 uA | 0.206 uA at fast, full-rate (R26) |
| bias_startup | | | the same in quarter-rate, 0.5 uA | 0.178 uA at fast (R26) |
| bias_cascode | 31.8 um x 34.1 um | 1084 um^2 | start with vcascp at vdd, 5% | 0.010% at slow (R26) |
| bias_range | 27.9 um x 11.1 um | 309 um^2 | ratio to low-power, 1.84 to 2.16 | 2.017 at tt (2.000 to 2.017) |
| bias_range | | | ratio to quarter-rate, 3.68 to 4.32 | 3.893 at fast (3.893 to 3.967) |
| bias_tail | 131.9 um x 155.0 um | 20448 um^2 | tail change over 1.08 V to 1.32 V, 3% | 1.86% at slow |

The six planted faults, in eight fault entries, are caught in R19. The
string tapped one segment low fails gm_full_rate_typical (1.698 mS at tt),
gm_ratio (1.699 to 1.712) and the model's own typical row (the model then
predicts 1.698 mS). The start-up pull-up typed at a tenth of its length fails
the start-up branch current after 1 us ramps in signoff/bias_startup.toml
(0.39 uA to 0.71 uA, 4 of 6 points over 0.5 uA). Four drawing errors fail the
LVS of their cells: a unit of the K array without its drain strap, a tail
diode pair strapped to the sink's drain line, the last drain column of the
cascode generator's xpda left off its vcascp bar, and two fingers of the
full-rate range switch with their drains left off the rmid strap.

The Python model (model/gondola_bias_model.py) predicts replica gm from block
simulations of the drawn and extracted core, range switches, tail mirror and
cascode generator and of the bench pair at the same corner, and agrees with
the whole extracted circuit within 0.050% over -40 C to 105 C at full-rate and
low-power and within 0.227% in quarter-rate at every corner (run R18). It also
predicts the tail noise (23.6 pA/rtHz at tt against 24.6 pA/rtHz from .noise)
and the start-up time, which is zero after vdd passes 1.08 V for 1 ms and
10 ms ramps.

Every item that is not met stands in signoff/pending, which CI prints: the
saturation margins of the plan, missed hot with every row met there, the
rise of quarter-rate gm above 65 C at mos_fast (0.4% at 105 C, every row met),
the time of .ci/run in run R27 (1884 s against 1800 s, on a slower machine),
and the project's 2.5 GHz goal for the stage gain-bandwidth, which a unit short enough
to meet it misses the 1.5% mismatch aim. The open review findings and the
later sections of the plan (the laser driver's reference and the drawn macro
with its views) stand there too. The design choices, the unit-length trade,
the quarter-rate range, the corner crossings, the model and the failures met
on the way are in doc/design_notes.rst, and the review findings with their
final status in doc/design_review.rst.

The IP has no clocked or synthesised logic. en, range and quarter are static
pins decoded by static CMOS gates inside the blocks, and the re-arm of the
filter bypass is a static CMOS gate on each pin and its RC-delayed copy, so
there is no logic bench, logic flow or logic fault.

## 3. Ports

The top level circuits/gondola_bias.spice has these ports.

| Port   | Direction | Description |
|--------|-----------|-------------|
| vdd    | supply    | 1.08 V to 1.32 V |
| vss    | ground    | substrate and return |
| en     | input     | static, high at vdd; high enables the generator, low turns every branch off |
| range  | input     | static, high at vdd; high selects full-rate (2.0 mS), low selects low-power (1.0 mS) or, with quarter high, quarter-rate (0.5 mS) |
| quarter | input    | static, high at vdd; with range low, high selects quarter-rate; no effect with range high; tied low, the IP is the two-range IP |
| tail   | output    | cascoded tail sink for one CML stage, 334 uA full-rate, 116 uA low-power and 45 uA quarter-rate at tt (run R18) |
| vtail  | output    | filtered tail gate line, for at most two further tails of the same sink size |
| vcascn | output    | nMOS cascode bias that goes with vtail, for the same two further tails |

bias_core also brings out src, the top of its source string, so that the
model's block simulation can measure the string on the drawn cell. It has no
connection at the top level.

## 4. Use

The tools needed are:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 and the Python module klayout, for the drawn cells.
- Python 3.11 with pytest and numpy, GNU make and patch. `make curves` and
  `make ramps` also need matplotlib, and they stop before simulating when
  the Python that PYTHON names (python3 unless set) cannot import numpy or
  matplotlib.

The make targets are listed in this table.

| Target | What it does |
|--------|--------------|
| `make layout` | draws the five leaf cells into build/gds/ (never committed) |
| `make test` | structure tests, the known-answer tests of the gm and step-bandwidth measurements and of the model, the tests of the rule script, and bias_core drawn in eight copies at once |
| `make rules` | LU.b and wide-metal spacing of the drawn cells, by layout/rules.py |
| `make typical` | draws the cells, then every bench with rows, the model bench included, once at tt, 1.2 V and 27 C without mismatch samples, in one `signoff sim` call on TYPICAL_JOBS cores (8 unless set) with its runs in build/typical/ |
| `make margins` | Vds - Vdsat of the core and tail devices on the schematic, at the five corners, -40 C and 105 C, 1.08 V and 1.32 V |
| `make probes` | the model's pin figures of bias_tail against its devices' operating points, on the schematic at tt, slow and fast and the model's five temperatures |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI |
| `make startup_mismatch` | the rows of crossings/startup_crossing.toml: the start-up and the kick release under 40 fixed-seed samples at ss, -40 C, 1.32 V in quarter-rate, outside CI |
| `make kick_margin` | the mirror share at which the kick lets go at every crossing of 1.08 V and 1.32 V with -40 C and 105 C at the five corners: every range on nominal devices, quarter-rate at 20 samples each, full-rate and low-power at 20 samples where the share is largest, outside CI |
| `make kickless` | the line, noise and dead-start benches on a copy with the kick removed |
| `make plots` | the layout plots in doc/plots/ |
| `make curves` | the datasheet's curves (gm against temperature and tail against supply in the three ranges, noise spectrum, mismatch histograms at full-rate and quarter-rate), outside CI |
| `make ramps` | start-up after 10 ms ramps at slow and fast in the three ranges, and the 1 us, 1 ms and 10 ms waveforms at tt, outside CI |

CI runs `bash .ci/run`, which draws the cells, runs the tests and the rule
script, and then `signoff run` whole on each configuration in signoff/,
printing the time of each phase. The five cell configurations and
signoff/skewed.toml run on one core each beside signoff/gondola_bias.toml.
The fault check builds each planted fault in a copy of its own, which
rebuilds the cell that the fault changes and reruns only the rows that the
fault names, at every corner of those rows. On 2026-12-26, in a clean clone
of commit 32ffa89 with an empty HOME on 8 cores, .ci/run was green in 1261 s
(run R23): drawing the cells took 15 s, the tests 19 s, the rule script 1 s,
and the sign-off 1224 s, of which signoff/gondola_bias.toml took all, its
specification 1134 s and its fault check 90 s. Run R24, the same on commit
d58c1f5 (documents only), was green in 1417 s with identical figures, and
run R25 on commit ca3ab42 in 1267 s, again with identical figures. The
benches were made cheaper
for it without changing a row, its corners, sweep points or samples, and the
design notes, section 11, compare every figure with run R22 of the old
benches and give the run by phase against the earlier runs. Run R27, the
same on 2026-12-27 on commit ca3a1ed after the start-up's sense diode was
redrawn, was green with every fault caught but took 1884 s, over the 1800 s
bound, on a machine that ran `make typical` in 238 s against 153 s the day
before; it stands in signoff/pending as ci_time.

## 5. Files

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf cell, and the top level with its wire loads |
| layout/ | one klayout.db script a drawn cell, the drawing module that they share, the rule script and the plot script |
| benches/ | ngspice decks, their shared control lines, the CML bench load, and the model bench with its block decks in benches/model/ |
| model/ | the Python model of replica gm, tail noise and start-up time |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the corner crossings, a configuration run by `make crossings` only |
| tests/ | tests, their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, plots and the scripts that draw them |
