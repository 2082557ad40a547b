# Gondola-Bias

## 1. Design

Gondola-Bias is a constant-gm bias generator in IHP SG13G2 for the CML receiver
and driver stages of a 1.2 V optical-link transceiver. It holds the replica gm of
each stage device at 2.0 mS in full-rate range and 1.0 mS in low-power range, over
process, 1.08 V to 1.32 V and -40 C to 105 C. The circuit is hand-written SPICE
of sg13_lv MOS, rppd resistors and cap_cmim capacitors.

A K:1 beta-multiplier (K = 8) sets gm = 2(1 - 1/sqrt(K))/R on its unit nMOS, and
every CML device is a copy of N = 3 units at the same length and current density.
The unit is an sg13_lv nMOS of 10 um / 0.55 um in two fingers, and its length is
a limit of use: it is the length of every CML device that the IP biases, and it
gives the bench stage, driving a copy of itself, a gain-bandwidth of
1.785 GHz at tt (run R11). The range pin shorts the grounded part of the rppd string. The tail mirror
delivers 6 unit currents through a cascoded sink whose gate line is RC-filtered,
and the start-up bypasses that filter until the reference has settled.

The core and the start-up are drawn, each by one klayout.db script. The K:1
units sit in a common-centroid array inside a ring of dummies, the pMOS mirror
is interdigitated, and the rppd string is eleven equal segments interleaved so
that both of its parts share a centroid. The schematic writes the same eleven
segments. There is no clocked or synthesised logic, because en and range are
static pins decoded by transistor-level gates inside the blocks.

The signal flow is shown below.

```
          en  range (static pins)
           |    |
   +-------v----|---------+  pg, ng, vcascp   +-----------------------+
   | bias_startup|         |  kick at zero I   | bias_core             |
   | sense, kick,|         |------------------>| K:1 beta-multiplier,  |
   | bypass timer|         |<------------------| cascoded pMOS mirror, |
   +-------+-----|---------+  sense           | wide-branch cascode   |
           |     |                             +--+--------+----------+
           |  +--v-----------+            rmid   |        | pg, ng
           |  | bias_range   |<------------------+    +---v-------------+
           |  | nMOS shorts  |                        | bias_cascode    |
           |  | grounded R   |                        | vcascp, vcascn, |
           |  +--------------+                        | vcascc          |
           | bypass                  pg, vcascp,      +---+-------------+
           |                         vcascn               |
   +-------v----------------------------------------------v-+
   | bias_tail: reference diode, RC gate filter with bypass,|--> tail
   | cascoded sink of 6 unit currents                       |--> vtail, vcascn
   +--------------------------------------------------------+
```

Two commands serve a new user, from the project's root in a fresh clone.

| Command | What it does |
|---------|--------------|
| `make typical` | draws the cells, then runs every bench once at the typical corner, printing each row's figure |
| `make test` | the project's tests, as .ci/run calls them before the sign-off |

## 2. Results

The datasheet, doc/datasheet.rst, gives every row with its minimum, typical and
maximum over the corners, the curves and the limits of use. The figures below
come from run R11, the `bash .ci/run` of 2026-12-26 in a clean clone of commit
ac55c63 with an empty HOME, at the corners tt, mos_slow, mos_fast, slow and
fast, with 50 fixed-seed mismatch samples. In every bench of that run
bias_core and bias_startup are simulated from the netlists extracted from their
drawn layouts (capacitance only), and bias_cascode, bias_range and bias_tail,
which are not drawn, from their schematics. signoff therefore labels each row
"met on the schematic". Replica gm is the mean of the two bench-pair devices'
own gm at balance.

| Row | Limit | Worst in R11 | Where | From |
|-----|-------|--------------|-------|------|
| Replica gm, full-rate, typical | 1.90 mS to 2.10 mS | 2.0025 mS | tt | drawn cells extracted |
| Replica gm, full-rate, MOS corners, supply and temperature | 1.76 mS to 2.24 mS | 1.926 mS (1.926 to 2.057) | mos_slow, 105 C, 1.08 V | drawn cells extracted |
| Ratio of full-rate to low-power gm | 1.84 to 2.16 | 2.026 (2.009 to 2.026) | tt | drawn cells extracted |
| Sigma of replica gm under mismatch | 2% | 1.33% | tt, 50 samples | drawn cells extracted |
| Tail settling from 5 us after 1.08 V | 5% | 1.15% | fast, full-rate, 1 ms ramp | drawn cells extracted |
| Start-up branch current | 0.5 uA | 0.177 uA | fast, full-rate, 1 ms ramp | drawn cells extracted |
| Tail change over 1.08 V to 1.32 V | 3% | 1.40% | mos_slow | drawn cells extracted |
| Supply current apart from the tail | 200 uA | 178.9 uA | tt | drawn cells extracted |
| Model against transistors, worst over -40 C to 105 C, both ranges | 3% | 0.106% (0.037 to 0.106) | mos_fast, 105 C, full-rate | model against drawn cells extracted |
| Replica gm predicted by the model (own row) | 1.90 mS to 2.10 mS | 2.0018 mS | tt | model |
| Gain gm*RL over its typical value (stretch) | 0.92 to 1.08 | 0.973 (0.973 to 1.018) | fast | drawn cells extracted |
| Tail current noise at 1 MHz (stretch, from .noise) | 60 pA/rtHz | 24.7 pA/rtHz | tt | drawn cells extracted |
| Start with vcascp at vdd, 5 us after | 5% | 0.019% | slow | drawn cells extracted |
| en toggle, 5 us after en rises | 5% | 0.048% | slow | drawn cells extracted |
| Range change, 5 us after | 5% | 2.62% | slow | drawn cells extracted |
| Start-up with two further tails on vtail | 5% | 0.083% | mos_slow, full-rate | drawn cells extracted |
| Stage gain-bandwidth, typical (own row, goal 2.5 GHz) | at least 1.4 GHz | 1.785 GHz | tt | drawn cells extracted |
| Stage gain-bandwidth over supply and temperature (own row) | 0.85 to 1.15 of typical | 0.933 (0.933 to 1.036) | mos_fast, 105 C, 1.08 V | drawn cells extracted |
| Ratio at fs, -40 C, 1.2 V (kept from the crossings) | 1.84 to 2.16 | 2.009 | fs_cold | drawn cells extracted |

Each drawn cell also passes its own configuration of kind analog in R11, with
zero DRC errors, an LVS match and its own rows on the extracted cell at tt,
slow and fast. The project's own measurement of the kit's LU.b and wide-metal
spacing rules (layout/rules.py) finds no violation in either cell.

| Cell | Size | Area | Own row | Worst in R11 |
|------|------|------|---------|--------------|
| bias_core | 99.8 um x 50.8 um | 5070 um^2 | range ratio, 1.84 to 2.16 | 2.026 at tt (2.009 to 2.026) |
| bias_startup | 193.5 um x 18.3 um | 3532 um^2 | tail settling after a 1 us ramp, 5% | 0.048% at slow, full-rate |
| bias_startup | | | start-up branch current after a 1 us ramp, 0.5 uA | 0.177 uA at fast, full-rate |

The three planted faults, in five fault entries, are caught in R11. The
string tapped one segment low fails gm_full_rate_typical (1.696 mS at tt),
gm_ratio (1.704 to 1.716) and the model's own typical row (the model then
predicts 1.696 mS). The start-up pull-up typed at a tenth of its length fails
the start-up branch current after 1 us ramps in signoff/bias_startup.toml. A
unit of the K array without its drain strap fails the LVS of bias_core.

The Python model (model/gondola_bias_model.py) predicts replica gm from block
simulations of the drawn core, the range switch, the tail mirror and the bench
pair at the same corner, and agrees with the whole extracted circuit within
0.106% over -40 C to 105 C in both ranges at every corner. It also predicts the
tail noise (24.5 pA/rtHz at tt against 24.7 pA/rtHz from .noise) and the
start-up time, which is zero after vdd passes 1.08 V for 1 ms and 10 ms ramps.

Every item that is not met stands in signoff/pending, which CI prints: the
saturation margins of the plan, missed hot with every row met there, and the
project's 2.5 GHz goal for the stage gain-bandwidth, which a unit short enough
to meet it misses the 1.5% mismatch aim. The start-up bench's further tails,
still at the old 640 um sink size, the undrawn cells, the open review
findings and the later sections of the plan stand there too. The design choices, the unit-length
trade, the corner crossings, the model and the failures met on the way are in
doc/design_notes.rst, and the review findings with their final status in
doc/design_review.rst.

The IP has no clocked or synthesised logic. en and range are static pins
decoded by transistor-level gates inside the blocks, so there is no logic
bench, logic flow or logic fault.

## 3. Ports

The top level circuits/gondola_bias.spice has these ports.

| Port   | Direction | Description |
|--------|-----------|-------------|
| vdd    | supply    | 1.08 V to 1.32 V |
| vss    | ground    | substrate and return |
| en     | input     | static, high at vdd; high enables the generator, low turns every branch off |
| range  | input     | static, high at vdd; high selects full-rate (2.0 mS), low selects low-power (1.0 mS) |
| tail   | output    | cascoded tail sink for one CML stage, 334 uA full-rate and 115 uA low-power at tt (run R11) |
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
  `make ramps` also need matplotlib.

The make targets are listed in this table.

| Target | What it does |
|--------|--------------|
| `make layout` | draws bias_core and bias_startup into build/gds/ (never committed) |
| `make test` | structure tests, the known-answer tests of the gm and step-bandwidth measurements and of the model, the tests of the rule script, and bias_core drawn in eight copies at once |
| `make rules` | LU.b and wide-metal spacing of the drawn cells, by layout/rules.py |
| `make typical` | draws the cells, then every bench once at the typical corner, without mismatch samples |
| `make margins` | Vds - Vdsat of the core and tail devices on the schematic, at the five corners, -40 C and 105 C, 1.08 V and 1.32 V |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI |
| `make kickless` | the line, noise and dead-start benches on a copy with the kick removed |
| `make plots` | the layout plots in doc/plots/ |
| `make curves` | the datasheet's curves (gm against temperature, tail against supply, noise spectrum, mismatch histogram), outside CI |
| `make ramps` | start-up after 10 ms ramps at slow and fast, and the 1 us, 1 ms and 10 ms waveforms at tt, outside CI |

CI runs `bash .ci/run`, which draws the cells, runs the tests and the rule
script, and then `signoff run` whole on each configuration in signoff/,
printing the time of each phase. The fault check builds each planted fault in
a copy of its own, which rebuilds the cell that the fault changes and reruns
only the rows that the fault names, at every corner of those rows. On
2026-12-26, in a clean clone of commit ac55c63 with an empty HOME on 8 cores,
.ci/run was green in 1136 s (run R11): the tests took 20 s,
signoff/gondola_bias.toml 997 s (its specification 813 s and its fault check
184 s), and the configurations of the two drawn cells 46 s and 21 s. The
design notes, section 11, give the run by phase against runs R8 and R9.

## 5. Files

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf cell, and the top level with its wire loads |
| layout/ | one klayout.db script a drawn cell, the rule script and the plot script |
| benches/ | ngspice decks, their shared control lines, the CML bench load, and the model bench with its block decks in benches/model/ |
| model/ | the Python model of replica gm, tail noise and start-up time |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the corner crossings, a configuration run by `make crossings` only |
| tests/ | tests, their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, plots and the scripts that draw them |
