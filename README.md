# Hual

Hual is a latch-based true random number generator macro on SkyWater 130 nm
(kit `sky130`, 1.8 V core devices) that seeds the key and nonce generator of a
MACsec engine. Four auto-zeroed entropy latches decide once per cycle of a
50 MHz clock, and their decisions are XORed and captured as RAW. Each latch
stores its own trip point on its gate node while it equalizes, so that it
starts its decision at its own metastable point. This mismatch
self-compensation, without trim, calibration loop or feedback, is what keeps
each latch's residual offset near its noise. A resolution detector on each
gate node sets the latch's output SR latch only once the pair has decided. A
4-bit von Neumann post-processor with waiting follows in logic
(`rtl/hual_vn4w.sv`). A Python model (`model/hual_model.py`) takes its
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
RAW, CLK ─► hual_vn4w (SystemVerilog) ─► bits[3:0], nbits[2:0], valid
```

The entropy latch (`hual_es`) and the XOR tree (`hual_xor4`) are drawn by
klayout.db scripts. Every bench of `signoff/hual.toml` simulates their
capacitance-only extraction. The generator (`hual_ngen`) and the flip-flop
(`hual_dff`) are not drawn and are simulated as schematics, with wire loads
estimated from the kit's per-micron capacitance.

| Layout | Area | DRC (Magic, KLayout) | LVS (netgen) | Picture |
|---|---|---|---|---|
| `hual_es` | 621.6 um2 | clean | match | `doc/hual_es_layout.png` |
| `hual_xor4` | 300.0 um2 | clean | match | `doc/hual_xor4_layout.png` |

(`signoff run signoff/hual_es.toml` and `signoff/hual_xor4.toml`, run I:
SIGNOFF PASS on both.)

## Results

The figures are from run I, `signoff run signoff/hual.toml` on the circuits
of this commit (2026-12-23, 8 cores), with the latch and the XOR extracted
and the generator and flip-flop as schematics. signoff prints "on the
schematic" for every row whose bench also holds an undrawn block. Model
figures come from the model's equations on the block runs of the extracted
latch that the model bench makes at each corner and sample. Everything
that is missed stands in `signoff/pending`.

| Row (locked limit) | Limit | Figure (run I) | Where | Source | Status |
|---|---|---|---|---|---|
| pattern_1mv_tt: errors at ±1 mV | 0 | 0 | tt | transistors | met |
| pattern_2mv: errors at ±2 mV | 0 | 0 in all 12 runs | tt, ss, ff × 1.5/1.95 V × -40/105 C | transistors | met |
| power_tt | ≤ 250 uW | 239.6 uW | tt, 1.8 V, 27 C | transistors | met |
| offset_sigma (50 samples a corner) | ≤ 1.2 mV | 1.27 / 1.21 / 1.45 mV | tt / ss / ff | extracted | missed (pending) |
| offset_sigma_stretch | ≤ 0.8 mV | 1.45 mV | ff | extracted | missed (stretch, gates nothing) |
| noise_rms (.noise estimate) | ≥ 0.6 mV | 0.604 / 0.615 / 0.603 mV | tt / ss / ff at -40 C | extracted | met, 0.5% margin |
| tres_slow | ≤ 4 ns | 6.69 ns | ss, 1.5 V, -40 C | extracted | missed (pending) |
| eq_residual | ≤ 60 uV | 45.9 uV | ss, 1.5 V, -40 C | extracted | met |
| eq_loop_stability | ≥ 45 deg | 60.3 / 74.7 / 76.7 deg | ss / tt / ff | extracted | met |
| xor_bias_median (2 samples a corner) | ≤ 0.3 | 0.033 / 0.078, 0.041 / 0.174, 0.040 / 0.051 | tt, ss, ff | model | met |
| model_tres_agreement | ≤ 20% | 2.1 / 2.4%, 18.3 / 10.5%, 6.1 / 2.8% | tt, ss, ff | model against extracted | met |
| hmin_post_stretch | ≥ 0.997 | 0.980 / 0.973, 0.937 / 0.866, 1.000 / 1.000 | tt, ss, ff | model | missed at tt and ss (stretch, gates nothing) |
| vn_bench: failures | 0 | 0 | every block and flag pair, Figure 3.7, 2^18 bits | cocotb on Icarus | met |
| vn_exe: efficiency error | ≤ 1% | 0.124% (0.46817 against 15/32) | 2^18 unbiased bits | cocotb on Icarus | met |
| vn_reset: unknown outputs | 0 | 0 | after reset | Icarus | met |
| flow_period, flow_derate | ≤ 20 ns, ≥ 5% | 20 ns, 5% early and late | sky130hd | OpenROAD flow | met |
| flow_setup_slow, flow_hold_slow | ≥ 0 | 2.02 ns, 1.30 ns | ss, 1.44 V, -40 C Liberty | routed, extracted RC | met |
| flow_setup_fast, flow_hold_fast | ≥ 0 | 4.46 ns, 0.26 ns | ff, 1.95 V, -40 C Liberty | routed, extracted RC | met |
| flow_route_drc, flow_antenna | 0 | 0, 0 | after detailed routing | OpenROAD flow | met |

Project rows (`signoff/hual.toml`), run I: offset_mean (flip point without
mismatch, ±0.66 mV) 0.03 / 0.01 / 0.07 mV at tt / ss / ff;
eq_residual_ends 45.9 uV worst over every corner and supply and
temperature end; ph2e_resolved (A-B when a detector sets the output latch,
at least 30 mV) 789 mV or more; the generator's gaps 0.33 to 0.86 ns,
phases 8.13 ns or more at 45% and 55% duty, PH2D 0.83 ns after PH2 at ss,
1.5 V, -40 C and falling 0.06 ns or more ahead of PH2; XOR tree without
error, 1.339 ns at ss, 1.5 V, -40 C; xor4_disturbance (a held latch output
or XOR node at most 10% of the supply off its rail) 5.87% at worst;
flip-flop without error, setup 0.040 ns and hold 0.096 ns at worst. The
row offset_within_noise, the specification's main figure in the model's
form (the rms flip point of the model's 12 latches against twice their
noise, at most 1), reads 0.97 / 0.90 at tt, 1.03 / 0.93 at ss and
0.97 / 0.92 at ff. Run I judged it at tt alone, where it is met; the row
now takes every corner, as its text says, and stands in
`signoff/pending` for ss.

### Power split

The four blocks of `hual_core` have supply pins of their own (VDDES,
VDDNG, VDDXOR, VDDFF, joined at the macro's boundary), and the pattern bench
prints each block's mean supply current over each phase of its 64 cycles,
every latch decided. At tt, 1.8 V, 27 C and 1 mV (run I, extracted latch
and XOR):

| Block | PH1 | PH2 before PH2D | PH2D | gaps | Power |
|---|---|---|---|---|---|
| four latches (`hual_es`) | 122.3 uA | 146.8 uA | 72.1 uA | 173.0 uA | 185.5 uW |
| generator (`hual_ngen`) | 9.9 uA | 226.9 uA | 10.2 uA | 187.5 uA | 45.0 uW |
| XOR tree (`hual_xor4`) | 0.04 uA | -0.7 uA | 8.7 uA | 0.1 uA | 7.0 uW |
| flip-flop (`hual_dff`) | 0.02 uA | 12.8 uA | 0.2 uA | 14.8 uA | 2.2 uW |
| core | | | | | 239.6 uW |

PH1 is 47.5% of the cycle, PH2D 44.5%, PH2 before PH2D 3.0% and the gaps
5.0%. The generator's 45.0 uW (52.6 uW before, run P0 of the design log)
against about 32 uW that its lines take from ideal sources with the same
edges is in design-log note 34. The 235 uW aim is missed by 4.6 uW: the
latches' share is bound by the noise row (note 30).

### The latch's current over corners

Equalization current of one latch, the pattern bench's mean over PH1
(run I): 30.6 uA at tt; 6.4 uA at ss, 1.5 V, -40 C; 50.2 uA at ff, 1.95 V,
105 C (10.6 to 41.2 uA over the supply and temperature ends at tt, 13.1 to
33.2 uA at ss, 16.2 to 51.8 uA at ff). The noise bench at -40 C, output
latch decided: 28.1 / 5.9 / 51.6 uA, with VM 0.868 / 0.697 / 0.968 V and
SE's resistance 3.7 / 45.5 / 2.0 kohm at tt / ss / ff. Six candidate
latches were drawn and run extracted against it (design-log note 30,
`doc/latch_design_space.png`): the ones that decide faster at ss lose the
noise row, the offset at ff or the power, so the latch keeps its sizes and
tres_slow stays missed.

The compensation at work (run I, `make offset-summary`, extracted latch):

| Corner | sigma of d | sigma of the residual | slope on d | part not following d |
|---|---|---|---|---|
| tt | 5.01 mV | 1.27 mV | 0.20 | 0.78 mV |
| ss | 5.13 mV | 1.21 mV | 0.21 | 0.53 mV |
| ff | 4.96 mV | 1.45 mV | 0.22 | 0.95 mV |

On the schematic with minimum SX (17 samples a corner, scratch runs of
design-log note 9) the slopes are 0.12 / 0.09 / 0.14 and the residual
1.00 / 0.76 / 1.16 mV. The drawn drain nodes DL and DR carry 4.3 to 4.4 fF
of wiring, which roughly doubles the slope (design-log note 18b), so the
next step is in the latch's layout.

Speed against power at ss. At tt and ff a 0.2 mV decision reaches full
level in 3.13 and 2.88 ns (tres bench, extracted). At ss, 1.5 V, -40 C it
takes 6.69 ns of the 9 ns evaluation phase (PH2 to PH2D 0.85 ns, PH2D to
30 mV 2.79 ns, 30 mV to 90% of VDD 3.04 ns); the latch's schematic takes
4.36 ns. The regeneration time constant there is 0.64 to 0.66 ns with the
footer on (model's growth run), against the 0.35 ns that 4 ns needs.

Figures that explain them (pattern bench, run I): non-overlap gap 0.48 ns
at tt, CLK to RAW 0.52 to 0.55 ns at tt and 0.375 to 1.123 ns over every
corner and end, capture setup margin 6.25 ns and hold margin 13.27 ns at
tt, and 1.54 ns of setup margin at ss, 1.5 V, -40 C and 2 mV, the thinnest
of the 13 pattern runs. Noise bench at -40 C, extracted: C_A 23.2 / 20.4 /
23.1 fF at tt / ss / ff. Model, median over its runs: regeneration time
constants before and after the footer 0.39 to 0.40 and 0.29 ns at tt,
0.78 to 0.80 and 0.64 to 0.66 ns at ss, 0.23 to 0.26 and 0.25 to 0.26 ns
at ff.

The model's prediction of the resolution time takes the growth before the
footer at the small-signal time constant from PH2 to PH2D, then the footer's
time constant up to 200 uV, and from there to 90% of VDD the time that a
static run of the same latch took with its footer on. None of it is fitted
to the 0.2 mV transient of the group deck, against which it is judged. The
group deck searches each pair's flip point after a forced 1 and after a
forced 0, and each 0.2 mV trial starts past the flip point of its own
direction (design-log note 28).

## Planted faults

Each is a patch that signoff applies to a copy of the project; its first lines
say that it is a deliberate test bug.

| Fault | Patch | Row that must fail | Run I, and `.ci/run` on 402cc4e |
|---|---|---|---|
| 1, SE and SX NMOS phases swapped in the latch | `tests/faults/se_sx_swap.patch` | eq_residual | caught |
| 2, the SE dummy drawn in one half of the latch only | `tests/faults/one_sided_slip.patch` | xor_bias_median | not caught in run I (two of its six model runs stopped, design-log note 35); caught by `.ci/run` on commit 402cc4e, after the model's fix |
| 3, a PH1B line routed over node A only in the latch's layout | `tests/faults/phase_over_a.patch` | offset_mean (extracted) | caught |
| 4, two waiting-table entries swapped in the post-processor | `tests/faults/vn_table_swap.patch` | vn_bench | caught |

Fault 2 is drawn rather than written in the schematic, because the layout
script refuses a schematic whose halves are not mirror images.

## Sign-off

`signoff` is a tool that this project needs: it is installed on the project's
machines and is not part of this repository. It judges every figure against
the specification's locked limits (`signoff/hual.limits.toml`, an exact copy
of the lock) and the project's own rows (`signoff/hual.toml`). Its last line
is the verdict, and **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means
that all that failed stands in `signoff/pending`.

## Commands

- The main job, the whole core reproducing the 64-cycle sign pattern at the
  typical corner: `make pattern`
- The tests (what CI runs): `make test`

`make test` checks that generated files are current, runs the tests of the
project's own scripts (`make unit`), builds the layouts (`make layout`, GDS in
`build/gds/` only) and the Python environment of the logic's bench
(`make venv`), runs `signoff lock`, then `signoff run` whole on every
configuration in `signoff/`, and prints `signoff/pending`. `make
offset-summary` prints d against the residual offset and its two parts from
the last run, `make bench-times` each bench's time, `make blocks` the leaf
blocks' own benches at each corner, `make crossings` each block's shortest
bench at the crossings of the operating ranges (outside CI, results in
`doc/crossings.md`), `make plots` the layout pictures, `make
datasheet-plots` the datasheet's curves from the last run, and `make flow`
the post-processor through the stock flow by hand (in `build/flow`).

`make venv` installs cocotb 2.0.1 and matplotlib 3.10.8 from PyPI
(`requirements.txt`) into `build/venv`. The logic's bench runs by hand as
`SIGNOFF_DIR=build/vn build/venv/bin/python tb/vn_bench.py`, and the reset
test as `SIGNOFF_DIR=build/vn python3 tb/vn_reset.py`.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE (`hual_es`, `hual_ngen`,
  `hual_xor4`, `hual_dff`, and the wiring-only top `hual_core`).
- `layout/`: the klayout.db scripts of the latch and the XOR tree (the
  latch's reads its device sizes from `cells/hual_es.spice`), and the
  picture script.
- `benches/`: plain ngspice decks, one for each transistor row (`pattern`,
  `offset`, `noise`, `tres`, `eqres`), the stability bench (`stability.py`,
  a loop break in a copy of the simulated netlist), the latch benches' shared
  fixture and searches (`latch_*.inc`), the leaf blocks' benches
  (`blk_*.sp`), the crossings configuration, the summary scripts, the
  datasheet's plot script and the latch's design-space plot script
  (`plot_study.py`). `pattern_sources.inc` is generated from
  `tests/cases/pattern64.txt` by `gen_pattern.py`.
- `model/`: the Python model (`hual_model.py`, standard library only), which
  is also the `model` bench and writes the post-processor's mapping table.
- `rtl/`: the post-processor `hual_vn4w.sv`.
- `tb/`: its cocotb bench (`vn_bench.py`, `vn_cocotb.py`, `vn_check.py`) and
  the Icarus reset test (`hual_vn4w_reset_tb.sv`, `vn_reset.py`).
- `flow/`: the post-processor's OpenROAD flow on sky130hd (`run_flow.sh`,
  `config.mk`, the SDC and hooks) and its bench (`flow.py`).
- `tests/`: tests of the project's own scripts, the project's test inputs
  (`tests/cases/`), files typed in from a reference (`tests/fixtures/`,
  the thesis's Figure 3.7 sequence) and the planted faults (`tests/faults/`).
- `signoff/`: configurations (`hual.toml`, and `hual_es.toml`,
  `hual_xor4.toml` for the drawn blocks), the locked limits, the pending list.
- `doc/`: the datasheet, the design log, the design review table
  (`design_review.rst`), the crossings table and the PNG plots.

## Bench times

Run I on 8 cores, one thread per ngspice run (R15), with other jobs on the
machine for its first minutes: the `spec` check of `signoff run
signoff/hual.toml` took 1014 s and the four faults 741 s. Per bench,
summed over its runs, with its longest run (`make bench-times`): model
6 runs, 1233 s (268 s); pattern 13 runs, 1301 s (129 s); offset 153 runs,
3465 s (44 s); tres 57 s; eqres 13 runs, 30 s; noise 3 s; stability 1 s;
vn_bench 31 s; vn_reset 0.1 s; flow 66 s; blk_ngen 24 runs, 159 s;
blk_xor4 12 runs, 826 s (76 s); blk_dff 12 runs, 630 s (57 s). The two
drawn blocks' configurations take about a minute each. `.ci/run` on a clean
clone of commit 402cc4e (this commit's circuits), with an empty HOME, took about 29 minutes: the `spec`
check 1036 s and the faults 618 s.
