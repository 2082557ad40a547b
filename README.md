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

The figures below come from run R1, the `signoff run signoff/gondola_bias.toml`
of 2026-12-25 on the schematic netlists of this revision, at the corners tt,
mos_slow, mos_fast, slow and fast, with 50 fixed-seed mismatch samples. No layout
is drawn yet, so no row is met on an extracted netlist.

| Row | Limit | Worst in R1 | Where |
|-----|-------|-------------|-------|
| Replica gm, full-rate, typical | 1.90 mS to 2.10 mS | 1.987 mS | tt |
| Replica gm, full-rate, MOS corners, supply and temperature | 1.76 mS to 2.24 mS | 1.887 mS (1.887 to 2.071) | mos_slow, 105 C, 1.08 V |
| Ratio of full-rate to low-power gm | 1.84 to 2.16 | 2.008 (2.000 to 2.008) | fast |
| Sigma of replica gm under mismatch | 2% | 0.83% | tt, 50 samples |
| Tail settling from 5 us after 1.08 V | 5% | 1.29% | mos_fast, low-power, 1 ms ramp |
| Start-up branch current | 0.5 uA | 0.45 uA | fast, full-rate, 1 ms ramp |
| Tail change over 1.08 V to 1.32 V | 3% | 1.28% | mos_fast |
| Supply current apart from the tail | 200 uA | 90.2 uA | tt |
| Model against transistors | 3% | not measured, the model is not built | |
| Gain gm*RL over its typical value (stretch) | 0.92 to 1.08 | 0.967 | fast |
| Tail current noise at 1 MHz (stretch, from .noise) | 60 pA/rtHz | 28.9 pA/rtHz | tt |
| Start with vcascp at vdd, 5 us after | 5% | 0.03% | tt |
| en toggle, 5 us after en rises | 5% | 0.03% | tt |
| Range change, 5 us after | 5% | 2.0% | tt |
| Start-up with two further tails on vtail | 5% | 2.6% | fast, full-rate |

Every item that is not met or not built yet stands in signoff/pending, which CI
prints. The design choices and the failures met on the way are in
doc/design_notes.rst, and the review findings in doc/design_review.rst.

## 3. Ports

The top level circuits/gondola_bias.spice has these ports.

| Port   | Direction | Description |
|--------|-----------|-------------|
| vdd    | supply    | 1.08 V to 1.32 V |
| vss    | ground    | substrate and return |
| en     | input     | static; high enables the generator, low turns every branch off |
| range  | input     | static; high selects full-rate (2.0 mS), low selects low-power (1.0 mS) |
| tail   | output    | cascoded tail sink for one CML stage, 359 uA full-rate and 118 uA low-power at tt |
| vtail  | output    | filtered tail gate line, for at most two further tails of the same sink size |
| vcascn | output    | nMOS cascode bias that goes with vtail, for the same two further tails |

## 4. Use

The tools needed are:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with pytest, and GNU make.

Every bench runs once at the typical corner, without mismatch samples, with

    make typical

The tests that CI runs are

    make test

CI then runs `signoff run` whole on each configuration in signoff/, through
`bash .ci/run`. On 8 cores the whole of .ci/run took 255 s in a clean clone on 2026-12-25.

## 5. Files

| Folder | Contents |
|--------|----------|
| circuits/ | one subcircuit a leaf cell, and the top level with its wire loads |
| benches/ | ngspice decks, and the CML bench load |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | structure tests of the circuits and benches |
| doc/ | design notes and the design review |
