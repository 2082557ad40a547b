# Gondola-Bias

## 1. Design

Gondola-Bias is a constant-gm bias generator in IHP SG13G2 for the CML receiver
and driver stages of a 1.2 V optical-link transceiver. It holds the replica gm of
each stage device at 2.0 mS in full-rate range and 1.0 mS in low-power range, over
process, 1.08 V to 1.32 V and -40 C to 105 C. The circuit is hand-written SPICE
of sg13_lv MOS, rppd resistors and cap_cmim capacitors.

A K:1 beta-multiplier (K = 8) sets gm = 2(1 - 1/sqrt(K))/R on its unit nMOS, and
every CML device is a copy of N = 8 units at the same length and current density.
The range pin shorts the grounded part of the rppd string. The tail mirror
delivers 16 unit currents through a cascoded sink whose gate line is RC-filtered,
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
   | cascoded sink of 16 unit currents                      |--> vtail, vcascn
   +--------------------------------------------------------+
```

## 2. Results

The figures below come from run R2, the `bash .ci/run` of 2026-12-25 in a clean
clone of this revision, at the corners tt, mos_slow, mos_fast, slow and fast,
with 50 fixed-seed mismatch samples. In every bench of that run bias_core and
bias_startup are simulated from the netlists extracted from their drawn
layouts (capacitance only), and bias_cascode, bias_range and bias_tail, which
are not drawn, from their schematics. signoff therefore labels each row "met on
the schematic". Replica gm is the mean of the two bench-pair devices' own gm at
balance.

| Row | Limit | Worst in R2 | Where | Netlists |
|-----|-------|-------------|-------|----------|
| Replica gm, full-rate, typical | 1.90 mS to 2.10 mS | 1.9986 mS | tt | drawn cells extracted |
| Replica gm, full-rate, MOS corners, supply and temperature | 1.76 mS to 2.24 mS | 1.904 mS (1.904 to 2.076) | mos_slow, 105 C, 1.08 V | drawn cells extracted |
| Ratio of full-rate to low-power gm | 1.84 to 2.16 | 2.012 (1.995 to 2.012) | tt | drawn cells extracted |
| Sigma of replica gm under mismatch | 2% | 0.90% | tt, 50 samples | drawn cells extracted |
| Tail settling from 5 us after 1.08 V | 5% | 0.98% | mos_fast, low-power, 1 ms ramp | drawn cells extracted |
| Start-up branch current | 0.5 uA | 0.176 uA | fast, full-rate, 1 ms ramp | drawn cells extracted |
| Tail change over 1.08 V to 1.32 V | 3% | 1.04% | mos_fast | drawn cells extracted |
| Supply current apart from the tail | 200 uA | 83.6 uA | tt | drawn cells extracted |
| Model against transistors | 3% | not measured, the model is not built | | |
| Gain gm*RL over its typical value (stretch) | 0.92 to 1.08 | 0.969 | fast | drawn cells extracted |
| Tail current noise at 1 MHz (stretch, from .noise) | 60 pA/rtHz | 27.6 pA/rtHz | tt | drawn cells extracted |
| Start with vcascp at vdd, 5 us after | 5% | 0.014% | slow | drawn cells extracted |
| en toggle, 5 us after en rises | 5% | 0.045% | slow | drawn cells extracted |
| Range change, 5 us after | 5% | 3.2% | slow | drawn cells extracted |
| Start-up with two further tails on vtail | 5% | 2.8% | fast, full-rate | drawn cells extracted |
| Ratio at fs, -40 C, 1.2 V (kept from the crossings) | 1.84 to 2.16 | 2.002 | fs_cold | drawn cells extracted |

Each drawn cell also passes its own configuration of kind analog in R2, with
zero DRC errors, an LVS match and one row on the extracted cell at tt, slow and
fast. The project's own measurement of the kit's LU.b and wide-metal spacing
rules (layout/rules.py) finds no violation in either cell.

| Cell | Size | Area | Own row | Worst in R2 |
|------|------|------|---------|-------------|
| bias_core | 51.5 um x 76.1 um | 3919 um^2 | range ratio, 1.84 to 2.16 | 2.012 (2.002 to 2.012) at tt |
| bias_startup | 190.1 um x 18.3 um | 3469 um^2 | tail settling after a 1 us ramp, 5% | 0.34% at fast, full-rate |

The three planted faults are caught in R2: the string tapped one segment low
fails gm_full_rate_typical and gm_ratio, the start-up pull-up typed at a tenth
of its length fails startup_current, and a unit of the K array without its drain
strap fails the LVS of bias_core.

Every item that is not met or not built yet stands in signoff/pending, which CI
prints. The saturation margins of the plan are missed hot by every sizing that
was tried, with every row met there, and the analysis is in the design notes.
The design choices, the corner crossings and the failures met on the way are in
doc/design_notes.rst, and the review findings in doc/design_review.rst. The
layout plots are doc/plots/bias_core.png and doc/plots/bias_startup.png, written
by `make plots` (layout/plot.py) from the built GDS.

## 3. Ports

The top level circuits/gondola_bias.spice has these ports.

| Port   | Direction | Description |
|--------|-----------|-------------|
| vdd    | supply    | 1.08 V to 1.32 V |
| vss    | ground    | substrate and return |
| en     | input     | static, high at vdd; high enables the generator, low turns every branch off |
| range  | input     | static, high at vdd; high selects full-rate (2.0 mS), low selects low-power (1.0 mS) |
| tail   | output    | cascoded tail sink for one CML stage, 332 uA full-rate and 114 uA low-power at tt (run R2) |
| vtail  | output    | filtered tail gate line, for at most two further tails of the same sink size |
| vcascn | output    | nMOS cascode bias that goes with vtail, for the same two further tails |

## 4. Use

The tools needed are:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 and the Python module klayout, for the drawn cells.
- Python 3.11 with pytest, GNU make and patch.

The make targets are listed in this table.

| Target | What it does |
|--------|--------------|
| `make layout` | draws bias_core and bias_startup into build/gds/ (never committed) |
| `make test` | structure tests, the known-answer test of the gm measurement, and the tests of the rule script |
| `make rules` | LU.b and wide-metal spacing of the drawn cells, by layout/rules.py |
| `make typical` | every bench once at the typical corner, without mismatch samples |
| `make margins` | Vds - Vdsat of the core and tail devices on the schematic, at the five corners, -40 C and 105 C, 1.08 V and 1.32 V |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI |
| `make kickless` | the line, noise and dead-start benches on a copy with the kick removed |
| `make plots` | the layout plots in doc/plots/ |

CI runs `bash .ci/run`, which draws the cells, runs the tests and the rule
script, and then `signoff run` whole on each configuration in signoff/. On 8
cores the whole of .ci/run took 1961 s (run R2) in a clean clone on 2026-12-25.
The fault check of signoff/gondola_bias.toml took 904 s of that, because it
first reruns the whole specification on a clean copy.

## 5. Files

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf cell, and the top level with its wire loads |
| layout/ | one klayout.db script a drawn cell, the rule script and the plot script |
| benches/ | ngspice decks, their shared control lines, and the CML bench load |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the corner crossings, a configuration run by `make crossings` only |
| tests/ | tests, their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design notes, the design review and the layout plots |
