# Hual

Hual is a latch-based true random number generator macro on SkyWater 130 nm
(kit `sky130`, 1.8 V core devices) that seeds the key and nonce generator of a
MACsec engine. Four auto-zeroed entropy latches decide once per cycle of a
50 MHz clock, and their decisions are XORed and captured as RAW. Each latch
stores its own trip point on its gate node while it equalizes, so that it
starts its decision at its own metastable point. This mismatch
self-compensation, without trim, calibration loop or feedback, is what keeps
each latch's residual offset near its noise. A resolution detector on each
gate node sets the latch's output SR latch only once the pair has decided,
and then turns on a pull-up that completes the winning node's swing. A
4-bit von Neumann post-processor with waiting follows in logic
(`rtl/hual_vn4w.sv`), behind the repetition count, adaptive proportion and
start-up tests of NIST SP 800-90B (`rtl/hual_health.sv`), which hold it
while RAW fails them persistently. A Python model (`model/hual_model.py`) takes its
parameters from block runs of the extracted latch at each corner and turns
them into the raw XOR bias, the post-processor's min-entropy and a predicted
resolution time. The datasheet is `doc/datasheet.md`.

```
           hual_core (SPICE top, wiring only)
CLK ─►[hual_ngen]─ PH1 PH1B PH2 PH2B PH2D ─┬────────────┬────────────┬────────────┐
                                           ▼            ▼            ▼            ▼
                             A0,B0 ◄─► [hual_es]   [hual_es]    [hual_es]    [hual_es]
                                        Q0,QB0       Q1,QB1       Q2,QB2       Q3,QB3
                                           └────────────┴─────┬──────┴────────────┘
                                                         [hual_xor4]─X─►[hual_dff]─► RAW
                                                                 CK = PH2B ┘
RAW, CLK ─► hual_logic (SystemVerilog): hual_health ─ hold ─► hual_vn4w ─► bits[3:0], nbits[2:0], valid
                                         └─► ready, alarm, rct_failures, apt_failures
```

Every analog block is drawn by a klayout.db script in `layout/`, checked in
its own configuration (`signoff/hual_es.toml`, `hual_ngen.toml`,
`hual_xor4.toml`, `hual_dff.toml`) and simulated as its capacitance-only
extraction in every bench of `signoff/hual.toml`. The latch is a compact
core: its inverters, switches and compensation capacitors sit in two rows at
the axis of mirror symmetry, with the latch nodes on short lines between the
rows. The generator's PH1 and PH2 drivers are mirrored about a shared supply
rail, so that each phase line and its twin carry alike. The flip-flop keeps
the columns on each clock together, so its clock tracks are short.

| Layout | Area | DRC (Magic, KLayout) | LVS (netgen) | Picture |
|---|---|---|---|---|
| `hual_es` | 619.6 um2 | clean | match | `doc/hual_es_layout.png` |
| `hual_ngen` | 268.3 um2 | clean | match | `doc/hual_ngen_layout.png` |
| `hual_xor4` | 300.0 um2 | clean | match | `doc/hual_xor4_layout.png` |
| `hual_dff` | 60.7 um2 | clean | match | `doc/hual_dff_layout.png` |

(`signoff run` on each block configuration, run V: SIGNOFF PASS on all
four. Areas are the cells' bounding boxes.)

## Results

The figures are from run V, `.ci/run` on a clean clone of commit bd7282f
(2026-12-24, 8 cores, empty HOME), which runs `signoff run` whole on every
configuration. All four analog blocks are simulated as their extracted
layouts in every bench, and signoff reports no row "on the schematic".
Model figures come from the model's equations on the block runs of the
extracted latch that the model bench makes at each corner and sample.
Everything that is missed stands in `signoff/pending`. Run V3, the same
on commit e66d569 (the datasheet's and README's words on power and on fs
silicon), gave the same values to the digit. Run W, named for
comparison, is the run before the detectors took their supply from PH2D
(the design log's run list and note 59).

| Row (locked limit) | Limit | Figure (run V) | Where | Source | Status |
|---|---|---|---|---|---|
| pattern_1mv_tt: errors at ±1 mV | 0 | 0 | tt | extracted | met |
| pattern_2mv: errors at ±2 mV | 0 | 0 in all 12 runs | tt, ss, ff × 1.5/1.95 V × -40/105 C | extracted | met |
| power_tt | ≤ 250 uW | 245.92 uW | tt, 1.8 V, 27 C, 50 MHz, ±1 mV sign pattern | extracted | met |
| offset_sigma (50 samples a corner) | ≤ 1.2 mV | 1.021 / 1.010 / 1.186 mV | tt / ss / ff | extracted | met |
| offset_sigma_stretch | ≤ 0.8 mV | 1.186 mV | ff | extracted | missed at every corner (stretch, gates nothing) |
| noise_rms (.noise estimate) | ≥ 0.6 mV | 0.624 / 0.628 / 0.621 mV | tt / ss / ff at -40 C | extracted | met |
| tres_slow | ≤ 4 ns | 5.15 ns | ss, 1.5 V, -40 C | extracted | missed (pending) |
| eq_residual | ≤ 60 uV | 0.03 uV | ss, 1.5 V, -40 C | extracted | met |
| eq_loop_stability | ≥ 45 deg | 74.2 / 59.0 / 76.6 deg | tt / ss / ff | extracted | met |
| xor_bias_median (2 samples a corner) | ≤ 0.3 | 0.043 / 0.002, 0.049 / 0.031, 0.024 / 0.059 | tt, ss, ff | model | met |
| model_tres_agreement | ≤ 20% | 6.7 / 1.9%, 6.1 / 11.6%, 6.2 / 1.5% | tt, ss, ff | model against extracted | met |
| hmin_post_stretch | ≥ 0.997 | 0.999 / 1.000, 1.000 / 1.000, 0.987 / 1.000 | tt, ss, ff | model | missed at ff (stretch, gates nothing) |
| vn_bench: failures | 0 | 0 | every block and flag pair, Figure 3.7, 2^18 bits | cocotb on Icarus | met |
| vn_exe: efficiency error | ≤ 1% | 0.124% | 2^18 unbiased bits | cocotb on Icarus | met |
| vn_reset: unknown outputs | 0 | 0 | after reset, post-processor and health tests | Icarus | met |
| flow_period, flow_derate | ≤ 20 ns, ≥ 5% | 20 ns, 5% early and late | sky130hd | OpenROAD flow | met |
| flow_setup_slow, flow_hold_slow | ≥ 0 | 1.10 ns, 0.92 ns | ss, 1.44 V, -40 C Liberty | routed, extracted RC | met |
| flow_setup_fast, flow_hold_fast | ≥ 0 | 5.33 ns, 0.30 ns | ff, 1.95 V, -40 C Liberty | routed, extracted RC | met |
| flow_route_drc, flow_antenna | 0 | 0, 0 | after detailed routing | OpenROAD flow | met |

The equalize residual is half the shift of the nominal latch's flip point
with its last decision, in A-B where the benches land their steps
(`benches/eqres.sp`).

Project rows (`signoff/hual.toml`), run V: offset_mean (flip point without
mismatch, ±0.66 mV) 0.053 / 0.046 / 0.063 mV at tt / ss / ff;
offset_within_noise (the rms flip point of the model's 12 latches against
twice their noise, at most 1) 0.56 / 0.93 at tt, 0.54 / 0.73 at ss and
0.59 / 1.15 at ff, missed at ff sample 2 (pending, design-log note 60);
eq_residual_ends 21.0 uV worst over every corner and end (ss, 1.5 V,
105 C); ph2e_resolved 705 mV or more (997 mV at ss); the generator's gaps
0.327 to 0.852 ns, phases 8.11 ns or more at 45% and 55% duty, PH2D
0.920 ns after PH2 at ss, 1.5 V, -40 C, rising 0.366 ns or more after PH2
and falling 0.020 ns or more ahead of it; XOR tree without error, 1.368 ns
at ss, 1.5 V, -40 C; xor4_disturbance 6.08% at worst; flip-flop without
error, setup 0.432 ns and hold 0.114 ns at worst. The ten health-test rows
are met (section "Health tests").

### The latch

The latch that is drawn, J2 with SE at 0.63 um, comes out of a study of
the switch charge and of the sizes at the same gain (design-log notes 36 to
43, the table in note 39 and `doc/latch_design_space.png`) and of attempt
O1 on the drawn core (note 57). Against run I's latch its SE dummy is a
low-threshold device turned round onto PH1B, the SX PMOS closes with the
footer on PH2DB and is at minimum width, the SX NMOS is 1.26 um wide, the
footer is a low-threshold device, the bias leg is 0.75 um long, and a
0.84 um PMOS on each gate node, gated by the other half's set or reset
line, pulls the winning node up once the other node's detector has
tripped. Each detector's pull-up is a single PMOS whose source is PH2D, so
that in equalization no node beside A or B floats and moves with the last
decision (note 59).

Extracted wiring capacitance of the latch's nodes (`signoff extract
signoff/hual_es.toml hual_es` on commit bd7282f, the layout of run V, and
on run I's layout; the sum of each net's capacitors; device junctions are
in the device parameters), against run I's channel-track layout:

| Node | J2, compact core | Run I |
|---|---|---|
| A, B | 2.31, 2.31 fF | 3.68, 3.68 fF |
| DL, DR | 1.48, 1.48 fF | 4.47, 4.32 fF |
| DL to DR | 0.29 fF | 0.95 fF |
| SL, SR | 1.49, 1.49 fF | 1.11, 1.11 fF |
| ALOW, BLOW | 4.99, 4.99 fF | 4.96, 4.95 fF |
| Q, QB | 11.8, 11.8 fF | 14.0, 14.2 fF |
| SN, RN | 15.2, 15.3 fF | |
| PH1, PH1B | 1.56, 2.85 fF | 3.88, 3.97 fF |
| PH2, PH2B | 1.61, 5.94 fF | 3.60, 2.49 fF |
| PH2D, PH2DB | 15.3, 14.2 fF | 6.74 fF |

The whole gate node C_A (noise bench at -40 C, run V) is 20.8 / 18.7 /
20.2 fF at tt / ss / ff, against 17.1 fF for latch A on its schematic at
ff (noise bench on the schematic of commit dfbc814). The drawn cell is
619.6 um2 (run V's `hual_es` configuration). Against the plan's budgets
the core misses two: C_A is about 3 fF over the schematic's (budget
1.5 fF) and DL and DR carry about 1.5 fF of wiring (budget 0.3 fF),
because the SX PMOS holds the place beside the axis, so the inverter
drains do not line up (design-log note 41). A and B are within 0.01 fF of
each other and DL and DR within 0.01 fF. SN and RN cross the axis to the
pull-ups, and PH2B, which no device of the latch uses any more, passes
through the cell as a labelled line for the flip-flop. The latch benches'
fixture (`benches/latch_fixture.inc`) still loads the phase lines with
what three of run I's latches put on them; it was not extracted again for
J2, whose PH1, PH1B and PH2 lines are lighter and whose PH2D line is
heavier.

The compensation at work (run V, `make offset-summary`, extracted latch;
charge is the part not following d times the mean C_A of the offset
bench's calibration):

| Corner | sigma of d | sigma of the residual | slope on d | part not following d | C_A | charge |
|---|---|---|---|---|---|---|
| tt | 5.83 mV | 1.021 mV | 0.142 | 0.601 mV | 22.4 fF | 13.4 aC |
| ss | 6.23 mV | 1.010 mV | 0.139 | 0.521 mV | 19.2 fF | 10.0 aC |
| ff | 5.54 mV | 1.186 mV | 0.176 | 0.684 mV | 22.5 fF | 15.4 aC |

Magic numbers the extracted devices by their place, so each change to the
drawing gives the latch another draw of mismatch over the same seeds. Run
W's draw read a sigma of d of 4.77 to 5.13 mV and offsets of 0.891 /
0.796 / 1.123 mV; on one draw the detectors of note 59 change the ff
offset by 0.5% (note 60).

Which margins gave way. tres_slow's 4 ns is not reached: J read 3.86 ns on
its schematic (run T) and 5.11 ns extracted (run J0, design-log note 43),
and the latch as drawn reads 5.15 ns at ss (PH2 to PH2D 0.87 ns, to 30 mV
1.71 ns, to 90% of VDD 2.57 ns), against 6.69 ns in run I; three more
attempts on the drawn core (note 58) gained 0.03 to 0.07 ns. The offset
budget of 1.0 mV is missed at every corner (the row's 1.2 mV is met at
every corner), the slope budget of 0.12 at every corner and the 14 aC
charge budget at ff. The slope on d sets most of the offset at ff, and
neither SE at 0.42 um, compensation capacitors at L = 0.6 um nor footers
at 0.5 um moves it by more than 1.5% (note 60). offset_within_noise is
missed at ff sample 2, a group of latches that all lean one way. The
noise budget of 0.62 mV is met at every corner, by 1 uV at ff, and the
235 uW power aim gives way to the pull-ups' wiring and the drawn
generator (245.92 uW).

### Power split

The four blocks of `hual_core` have supply pins of their own (VDDES,
VDDNG, VDDXOR, VDDFF, joined at the macro's boundary), and the pattern bench
prints each block's mean supply current over each phase of its 64 cycles,
every latch decided. At tt, 1.8 V, 27 C and 1 mV (run V, every block
extracted):

| Block | PH1 | PH2 before PH2D | PH2D | gaps | Power |
|---|---|---|---|---|---|
| four latches (`hual_es`) | 119.6 uA | 124.6 uA | 56.3 uA | 224.0 uA | 173.5 uW |
| generator (`hual_ngen`) | 8.7 uA | 273.3 uA | 29.1 uA | 210.0 uA | 63.0 uW |
| XOR tree (`hual_xor4`) | 0.02 uA | -0.06 uA | 9.0 uA | -0.18 uA | 7.2 uW |
| flip-flop (`hual_dff`) | 0.08 uA | 14.7 uA | 0.36 uA | 12.6 uA | 2.2 uW |
| core | | | | | 245.9 uW |

The equalization current of one latch, the pattern bench's mean over PH1
(run V), is 29.9 uA at tt; 7.1 uA at ss, 1.5 V, -40 C; 47.9 uA at ff,
1.95 V, 105 C (11.2 to 39.7 uA over the supply and temperature ends at tt,
7.1 to 31.9 uA at ss, 16.6 to 50.5 uA at ff). The noise bench at -40 C,
output latch decided: 26.8 / 5.8 / 49.1 uA, with VM 0.876 / 0.700 /
0.980 V and SE's resistance 5.4 / 77.2 / 2.7 kohm at tt / ss / ff. The
generator's 63.0 uW against run J's 50.8 uW is its drawn wiring, with the
PH2D line (15.3 fF a latch) and PH2B's through line, and the charge of the
detectors' outputs, which PH2D supplies (5.0 fF each).

Figures that explain them (pattern bench, run V): non-overlap gap 0.47 ns
at tt, CLK to RAW 0.62 to 0.77 ns at tt and 0.447 to 1.681 ns over every
corner and end, capture setup margin 6.57 ns and hold margin 12.97 ns at
tt, and 2.99 ns of setup margin at ss, 1.5 V, -40 C and 2 mV, the thinnest
of the 13 pattern runs. The flow's RAW input window, 0.37 to 1.75 ns,
holds these.

The model's prediction of the resolution time takes the growth before the
footer at the small-signal time constant from PH2 to PH2D, then the footer's
time constant up to 200 uV, and from there to 90% of VDD the time that a
static run of the same latch took with its footer on. None of it is fitted
to the 0.2 mV transient of the group deck, against which it is judged. The
group deck searches each pair's flip point after a forced 1 and after a
forced 0, and each 0.2 mV trial starts past the flip point of its own
direction (design-log note 28).

## Health tests

`rtl/hual_health.sv` runs the repetition count test and the adaptive
proportion test of NIST SP 800-90B (section 4.4, window of 1024 samples for
a binary source) on RAW, ahead of the post-processor, and the start-up test
of section 4.3: no bit is used before a whole first window has passed both
tests. SP 800-90B's false-positive rate alpha is per sample, and RAW runs at
50 Msample/s, so a failure does not stop the macro by itself: the failed
test restarts with the next sample and the failure is counted. The alarm
sets, and holds until reset, when `alarm_count` failures fall within
`alarm_window` samples of the first. While `ready` is low or `alarm` is
high, `hual_vn4w` takes no bit: it drops its partial block and gives no
word, and after the hold it starts a new block with the next bit.

| Port of `hual_logic` | Direction | Default | Description |
|---|---|---|---|
| clk, rst_n, raw | input | | the post-processor's clock, asynchronous reset (active low) and RAW |
| rct_cutoff[7:0] | input | 57 | a run of this many equal samples is a repetition failure |
| apt_cutoff[10:0] | input | 859 | this many samples equal to a window's first is a proportion failure |
| alarm_window[15:0] | input | 16384 | samples from a first failure within which the failures are counted |
| alarm_count[3:0] | input | 6 | failures within the window that set the alarm |
| bits[3:0], nbits[2:0], valid | output | | the post-processor's word, as in `hual_vn4w` |
| ready | output | | high from the end of the first window that passed both tests |
| alarm | output | | persistent failure; holds the post-processor until reset |
| rct_failures[15:0], apt_failures[15:0] | output | | failures of each test since reset, saturating |

The four settings are timed as outputs of registers on clk (the flow's
constraints); tie them to the defaults or set them from registers.

How the defaults follow (`python3 scripts/health_cutoffs.py`). The
min-entropy H must be a lower bound for each part, so the cutoffs come from
the worst of the model's 18 groups of four latches (six model runs, two
samples at each corner, run V1 of the design log, extracted latch), with
the XOR stream's memory included: each latch's flip point d and its memory
r (the shift of its flip point with its last decision) make a chain of the
four latches' joint state, and H is -log2 of the largest of P(1), P(0) and
the long-run chance of repeating a bit. The worst group, ff sample 2 group
1, has four latches that all lean to 0 (flip points -0.76 to -4.38 mV,
memories of 0.002 mV or less): P(1) 0.222, P(1|0) 0.222, P(1|1) 0.221, a
long-run repeat chance of 0.778 and H 0.362. With alpha = 2^-20:

- repetition cutoff 1 + ceil(20 / H) = 1 + ceil(55.30) = 57;
- proportion cutoff 859, the smallest count whose chance under
  Binomial(1024, 2^-H = 0.778) is at most 2^-20;
- alarm window 16 windows, 16384 samples, and alarm count 6, the least
  count at which a source that fails at the cutoffs' own bound (2^-20 per
  sample for each test's samples) sets the alarm less than once in ten
  years: 3.7e-10 a second, computed.

The detection limit that results: a proportion window fails with even odds
at P(1) of 0.838 and with all but 2^-20 certainty at 0.888 (or the same
below 0.5). A stuck source fails the repetition test every 57 samples and
sets the alarm in 342; a part whose H is below 0.362 fails more often than
alpha, and a part well above it is tested more loosely than a cutoff of its
own would test it. A designer who knows a part's H can set its own
cutoffs with the same formulas.

The health bench (`tb/health_bench.py`, cocotb on Icarus, project rows in
`signoff/hual.toml`, run V) at the default cutoffs:

| Source | First failure | Alarm | Failures |
|---|---|---|---|
| stuck at 0, stuck at 1 | 57 samples, then every 57 | 342 samples | |
| biased, P(1) 0.888 | 1458 samples (within two windows) | 5295 samples | |
| stuck in the first window (a run of 50 zeros at sample 500) | | | ready at 2048 samples, one window late |
| unbiased, the model's worst group (P(0) 0.778), the worst group at ss as a Markov source (P(1|0) 0.568, P(1|1) 0.568) | | | 0 in 20,000 samples each |
| start-up on an unbiased source | | | ready at 1024 samples |

At the default cutoffs a false failure of a healthy source is far too rare
to count in what Icarus runs in CI, so these rates are computed from the
formulas of `scripts/health_cutoffs.py` and not measured: an unbiased
source fails 3.5e-10 times a second (once in about 90 years), the worst
group 6.9 times a second and the worst group at ss 2.1e-7 times a second,
and their false alarms come 5.5e-77, 3.9e-15 and 2.6e-60 times a second. The counting itself is measured at cutoffs lowered
to 9 and 522 on 300,000 unbiased samples: 594 repetition failures against
587.1 computed (ratio 1.012) and 77 proportion failures against 84.5 (ratio
0.912), within the rows' bounds of about 3.4 standard deviations.

The stock OpenROAD flow takes the post-processor and the health tests as
one top, `hual_logic` (run V, flow bench): 7527 um2 of cells on sky130hd,
and a total power of 348.2 uW at the slow corner and 732.4 uW at the fast,
at the flow's default switching activity, with the rows below met.

## Planted faults

Each is a patch that signoff applies to a copy of the project; its first lines
say that it is a deliberate test bug.

| Fault | Patch | Row that must fail | Run V |
|---|---|---|---|
| 1, SE and SX NMOS phases swapped in the latch | `tests/faults/se_sx_swap.patch` | eq_residual | caught |
| 2, the SE dummy drawn in one half of the latch only | `tests/faults/one_sided_slip.patch` | xor_bias_median | caught |
| 3, a PH1B line routed over node A only in the latch's layout | `tests/faults/phase_over_a.patch` | offset_mean (extracted) | caught |
| 4, two waiting-table entries swapped in the post-processor | `tests/faults/vn_table_swap.patch` | vn_bench | caught |
| 5, the repetition count not cleared when RAW changes | `tests/faults/rct_not_cleared.patch` | health_false_failures | caught |

Fault 2 is drawn rather than written in the schematic, because the layout
script refuses a schematic whose halves are not mirror images. Faults 2 and
3 are written for the compact layout script: the turned-round dummy's
strip, its PH1B contacts and its gate contact are drawn in the B half
only, and PH1B rises on met3 past the axis crossing to run over A's line.

## Sign-off

`signoff` is a tool that this project needs: it is installed on the project's
machines and is not part of this repository. It judges every figure against
the specification's locked limits (`signoff/hual.limits.toml`, an exact copy
of the lock) and the project's own rows (`signoff/hual.toml`). Its last line
is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means
that all that failed stands in `signoff/pending`.

## Commands

- The main job, the whole core reproducing the 64-cycle sign pattern at the
  typical corner: `make pattern` (it builds the layouts that its bench
  simulates first, so it works on a fresh clone by itself)
- The tests (what CI runs): `make test`

`make test` checks that generated files are current, runs the tests of the
project's own scripts (`make unit`), builds the layouts (`make layout`, GDS in
`build/gds/` only) and the Python environment of the logic's bench
(`make venv`), runs `signoff lock`, then `signoff run` whole on every
configuration in `signoff/`, and prints `signoff/pending`. `make
offset-summary` prints d against the residual offset, its two parts and
the charge mismatch per corner from the last run, `make bench-times` each bench's time, `make blocks` the leaf
blocks' own benches at each corner, `make crossings` each block's shortest
bench at the crossings of the operating ranges (outside CI, results in
`doc/crossings.md`), `make plots` the layout pictures, `make
datasheet-plots` the datasheet's curves from the last run, and `make flow`
the logic (post-processor and health tests) through the stock flow by hand (in `build/flow`).

`make venv` installs cocotb 2.0.1 and matplotlib 3.10.8 from PyPI
(`requirements.txt`) into `build/venv`. The logic's bench runs by hand as
`SIGNOFF_DIR=build/vn build/venv/bin/python tb/vn_bench.py`, the health
tests' bench as `SIGNOFF_DIR=build/health build/venv/bin/python
tb/health_bench.py`, and the reset test as `SIGNOFF_DIR=build/vn python3
tb/vn_reset.py`. `python3 scripts/health_cutoffs.py` prints the cutoffs'
derivation.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE (`hual_es`, `hual_ngen`,
  `hual_xor4`, `hual_dff`, and the wiring-only top `hual_core`).
- `layout/`: the klayout.db scripts of the four analog blocks (those of the
  latch and the generator read their device sizes from the schematics), the
  column template that the XOR tree and the flip-flop share and whose
  supply rails the generator takes (`columns.py`),
  and the picture script.
- `benches/`: plain ngspice decks and their includes, one deck for each
  transistor row (`pattern`, `offset`, `noise`, `tres`, `eqres`), the latch
  benches' shared fixture and searches (`latch_*.inc`) and the leaf blocks'
  benches (`blk_*.sp`). `pattern_sources.inc` is generated from
  `tests/cases/pattern64.txt` by `scripts/gen_pattern.py`.
- `scripts/`: the stability bench (`stability.py`, a loop break in a copy
  of the simulated netlist), the summary and timing scripts, the
  datasheet's plot script, the latch's design-space plot script
  (`plot_study.py`), the pattern generator and the health cutoffs'
  derivation (`health_cutoffs.py`).
- `model/`: the Python model (`hual_model.py`, standard library only), which
  is also the `model` bench and writes the post-processor's mapping table.
- `rtl/`: the post-processor `hual_vn4w.sv`, the health tests
  `hual_health.sv` and the logic's top `hual_logic.sv`.
- `tb/`: the post-processor's cocotb bench (`vn_bench.py`, `vn_cocotb.py`,
  `vn_check.py`), the health tests' cocotb bench (`health_bench.py`,
  `health_cocotb.py`, `health_check.py`) and the Icarus reset test of both
  (`hual_vn4w_reset_tb.sv`, `vn_reset.py`).
- `flow/`: the logic's OpenROAD flow on sky130hd (`run_flow.sh`,
  `config.mk`, the SDC and hooks) and its bench (`flow.py`).
- `tests/`: tests of the project's own scripts, the project's test inputs
  (`tests/cases/`), files typed in from a reference (`tests/fixtures/`,
  the thesis's Figure 3.7 sequence) and the planted faults (`tests/faults/`).
- `signoff/`: configurations (`hual.toml`, one for each drawn block, and
  `crossings.toml`, which `make test` leaves out), the locked limits, the
  pending list.
- `doc/`: the datasheet, the design log, the design review table
  (`design_review.rst`), the crossings table and the PNG plots.

## Bench times

Run V, `.ci/run` on a clean clone on 8 cores, one thread per ngspice run
(R15): 43.3 minutes of wall time in all. The `spec` check of `signoff run
signoff/hual.toml` took 1202 s and its five faults 1226 s, and the rest of the
run (unit tests, layouts, the Python environment and the four block
configurations) 171 s. Per bench, CPU time summed over its
runs, with its longest run (`make bench-times` on run V's folder): offset
153 runs, 3103 s (38 s); model 6 runs, 2289 s (462 s); pattern 13 runs,
2167 s (193 s); blk_ngen 24 runs, 359 s; blk_dff 12 runs, 272 s; blk_xor4
12 runs, 259 s; flow 256 s; eqres 13 runs, 230 s (24 s); health_bench
74 s; tres 3 runs, 56 s; vn_bench 50 s; noise 3 runs, 4 s; stability 3 s;
vn_reset 0.5 s; 9123 CPU seconds in all. Each fault runs its checks with
one job (`-j 1`), so its wall time, read from the times of its folder's
files, is its CPU time: one_sided_slip 1223 s (six model runs, design-log
note 56), rct_not_cleared 80 s, vn_table_swap 59 s, phase_over_a 41 s and
se_sx_swap 26 s, 1429 s in all.

Run V3 took 44.1 minutes, with 11,596 s of user and 142 s of system CPU
time. The machine ran run V at about half the speed of run W (19.97 minutes,
5329 s of user CPU time, 4670 s in the benches): the benches that the
changes since run W leave alone (blk_ngen, blk_xor4, blk_dff, flow,
vn_bench) took 1.6 to 2.1 times their run W CPU time. At run W's speed the
run would take about 22 minutes, an estimate that was not measured. The
one bench that grew is eqres, which now searches the flip point after
each decision: 230 s against 46 s, about 75 s more at run W's speed.
Against run J (50.4 minutes, about 14,600 CPU seconds) the block benches
save only what they measure, and the latch and model searches close by
secant steps (design-log notes 44 to 46, 50 and 56); run L, before note
56, took 31.6 minutes, 1242 s of it in one_sided_slip.
