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
| `hual_xor4` | 321.3 um2 | clean | match | `doc/hual_xor4_layout.png` |

(`signoff run signoff/hual_es.toml` and `signoff/hual_xor4.toml`, run H:
SIGNOFF PASS on both.)

## Results

The figures are from run H, `signoff run signoff/hual.toml` on the circuits
of this commit (2026-12-23, 8 cores), with the latch and the XOR extracted
and the generator and flip-flop as schematics. Its verdict is SIGNOFF OPEN:
everything that failed stands in `signoff/pending`. signoff prints "on the
schematic" for every row whose bench also holds an undrawn block. Model
figures come from the model's equations on the block runs of the extracted
latch that the model bench makes at each corner and sample.

| Row (locked limit) | Limit | Figure (run H) | Where | Source | Status |
|---|---|---|---|---|---|
| pattern_1mv_tt: errors at ±1 mV | 0 | 0 | tt | transistors | met |
| pattern_2mv: errors at ±2 mV | 0 | 0 in all 12 runs | tt, ss, ff × 1.5/1.95 V × -40/105 C | transistors | met |
| power_tt | ≤ 250 uW | 247.3 uW | tt, 1.8 V, 27 C | transistors | met, 1.1% margin |
| offset_sigma (50 samples a corner) | ≤ 1.2 mV | 1.30 / 1.30 / 1.48 mV | tt / ss / ff | extracted | missed (pending) |
| offset_sigma_stretch | ≤ 0.8 mV | 1.48 mV | ff | extracted | missed (stretch, gates nothing) |
| noise_rms (.noise estimate) | ≥ 0.6 mV | 0.604 / 0.615 / 0.603 mV | tt / ss / ff at -40 C | extracted | met, 0.5% margin |
| tres_slow | ≤ 4 ns | 6.70 ns | ss, 1.5 V, -40 C | extracted | missed (pending) |
| eq_residual | ≤ 60 uV | 45.8 uV | ss, 1.5 V, -40 C | extracted | met |
| eq_loop_stability | ≥ 45 deg | 60.3 / 74.7 / 76.7 deg | ss / tt / ff | extracted | met |
| xor_bias_median (2 samples a corner) | ≤ 0.3 | 0.208 / 0.121, 0.056 / 0.202, 0.219 / 0.100 | tt, ss, ff | model | met |
| model_tres_agreement | ≤ 20% | 1.4 / 3.0%, 22.9 / 16.6%, 5.7 / 3.4% | tt, ss, ff | model against extracted | missed at ss (pending) |
| hmin_post_stretch | ≥ 0.997 | 0.994 / 1.000, 0.909 / 0.907, 0.998 / 1.000 | tt, ss, ff | model | missed at tt and ss (stretch, gates nothing) |
| vn_bench: failures | 0 | 0 | every block and flag pair, Figure 3.7, 2^18 bits | cocotb on Icarus | met |
| vn_exe: efficiency error | ≤ 1% | 0.124% (0.46817 against 15/32) | 2^18 unbiased bits | cocotb on Icarus | met |
| vn_reset: unknown outputs | 0 | 0 | after reset | Icarus | met |
| flow_period, flow_derate | ≤ 20 ns, ≥ 5% | 20 ns, 5% early and late | sky130hd | OpenROAD flow | met |
| flow_setup_slow, flow_hold_slow | ≥ 0 | 2.02 ns, 1.30 ns | ss, 1.44 V, -40 C Liberty | routed, extracted RC | met |
| flow_setup_fast, flow_hold_fast | ≥ 0 | 4.46 ns, 0.26 ns | ff, 1.95 V, -40 C Liberty | routed, extracted RC | met |
| flow_route_drc, flow_antenna | 0 | 0, 0 | after detailed routing | OpenROAD flow | met |

Project rows (`signoff/hual.toml`), run H: offset_mean (flip point without
mismatch, ±0.66 mV) 0.02 / 0.00 / 0.05 mV at tt / ss / ff; eq_residual_ends
45.8 uV worst over every corner and supply and temperature end;
ph2e_resolved (A-B when a detector sets the output latch, at least 30 mV)
790 mV or more; the generator's gaps 0.36 to 0.89 ns, phases 8.10 ns or more
at 45% and 55% duty, PH2D 0.84 ns after PH2 at ss, 1.5 V, -40 C, and falling
50 ps or more ahead of PH2; XOR tree without error, 1.495 ns at ss, 1.5 V,
-40 C; flip-flop without error, setup 0.040 ns and hold 0.096 ns at worst.
Two project rows are missed and stand in `signoff/pending`: xor4_disturbance
(a held latch output or XOR node at most 10% of the supply off its rail),
12.7% at worst (ff, 1.95 V, -40 C), and offset_within_noise, the
specification's main figure in the model's form (the rms flip point of the
model's 12 latches against twice their noise, at most 1), 0.85 to 1.22.

The compensation at work (run H, `make offset-summary`, extracted latch):

| Corner | sigma of d | sigma of the residual | slope on d | part not following d |
|---|---|---|---|---|
| tt | 5.30 mV | 1.30 mV | 0.21 | 0.65 mV |
| ss | 5.80 mV | 1.30 mV | 0.21 | 0.50 mV |
| ff | 4.96 mV | 1.48 mV | 0.25 | 0.79 mV |

On the schematic with minimum SX (17 samples a corner, scratch runs of
design-log note 9) the slopes are 0.12 / 0.09 / 0.14 and the residual
1.00 / 0.76 / 1.16 mV. The drawn drain nodes DL and DR carry 4.3 to 4.4 fF
of wiring, which roughly doubles the slope (design-log note 18b), and the
wider SX adds a little (note 25), so the next step is in the latch's
layout.

Speed against power, and what it costs at ss. At tt and ff a 0.2 mV decision
reaches full level in 3.15 and 2.89 ns (tres bench, extracted). At ss,
1.5 V, -40 C it takes 6.70 ns of the 9 ns evaluation phase (PH2 to PH2D
0.91 ns, PH2D to 30 mV 2.74 ns, 30 mV to 90% of VDD 3.05 ns). The
regeneration time constant there is 0.64 to 0.66 ns with the footer on
(model's growth run), set by the inverters' current and the SX switches in
the loop against about 20 fF per gate node. The 4 ns row needs about
0.35 ns, and more inverter current would take the analog power at tt past
the 250 uW row (design-log notes 12 and 18c). With minimum SX the time
constant at ss was about 1 ns, a decision that took most of the phase
reached Q after the capture edge, and each latch repeated its last
decision often enough to put the median XOR bias at ss at 0.37; SX at
0.84 um takes that memory of Q's flip points from about 1 mV to 0.20 to
0.23 mV (model's runs at ss, run H), at 0.03 to 0.07 mV of offset sigma
(design-log notes 23, 25 and 26).

Figures that explain them (pattern bench, tt, 1 mV, run H): non-overlap gap
0.51 ns, CLK to RAW 0.57 to 0.60 ns (0.43 to 1.22 ns over every corner and
end), capture setup margin 6.22 ns and hold margin 13.37 ns, longest (1,1)
overlap of a latch output 0.34 ns. The capture setup margin is 1.48 ns at
ss, 1.5 V, -40 C and 2 mV, the thinnest of the 13 pattern runs. Noise bench
at -40 C, extracted: C_A 23.1 / 20.4 / 23.2 fF at tt / ss / ff. Model,
median over its runs: regeneration time constants before and after the
footer 0.39 to 0.40 and 0.29 ns at tt, 0.78 to 0.80 and 0.64 to 0.66 ns at
ss, 0.23 to 0.26 and 0.25 to 0.26 ns at ff.

The model's prediction of the resolution time takes the growth before the
footer at the small-signal time constant from PH2 to PH2D, then the footer's
time constant up to 200 uV, and from there to 90% of VDD the time that a
static run of the same latch took with its footer on. None of it is fitted
to the 0.2 mV transient of the group deck, against which it is judged.

## Planted faults

Each is a patch that signoff applies to a copy of the project; its first lines
say that it is a deliberate test bug.

| Fault | Patch | Row that must fail | Run H |
|---|---|---|---|
| 1, SE and SX NMOS phases swapped in the latch | `tests/faults/se_sx_swap.patch` | eq_residual | caught (1e6, the cell never equalized) |
| 2, the SE dummy drawn in one half of the latch only | `tests/faults/one_sided_slip.patch` | xor_bias_median | caught (0.5 at every corner) |
| 3, a PH1B line routed over node A only in the latch's layout | `tests/faults/phase_over_a.patch` | offset_mean (extracted) | caught (-5.8 to -8.2 mV) |
| 4, two waiting-table entries swapped in the post-processor | `tests/faults/vn_table_swap.patch` | vn_bench | caught (2682 failures) |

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
  (`blk_*.sp`), the crossings configuration, the summary scripts and the
  datasheet's plot script. `pattern_sources.inc` is generated from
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

Run H on 8 cores, one thread per ngspice run (R15): the whole `signoff run
signoff/hual.toml` took 23.2 minutes, the `spec` check 831 s and the four faults
558 s. Most of the faults' time is planted fault 2, whose six reruns of
the model ran two at a time. Per bench, summed over its runs, with
its longest run (`make bench-times`): model 6 runs, 1202 s (210 s); pattern
13 runs, 1101 s (91 s); offset 153 runs, 2711 s (25 s); tres 61 s; eqres 13
runs, 37 s; noise 1 s; stability 1 s; vn_bench 27 s; vn_reset 0.2 s; flow
71 s; blk_ngen 24 runs, 158 s; blk_xor4 12 runs, 730 s (67 s); blk_dff 12
runs, 466 s (43 s). The two drawn blocks' configurations take about a
minute each.
