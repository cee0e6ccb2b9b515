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
4-bit von Neumann post-processor with waiting follows in logic (not built
yet).

```
           hual_core (SPICE top, wiring only)
CLK ─►[hual_ngen]─ PH1 PH1B PH2 PH2B PH2D ─┬────────────┬────────────┬────────────┐
                                           ▼            ▼            ▼            ▼
                             A0,B0 ◄─► [hual_es]   [hual_es]    [hual_es]    [hual_es]
                                        Q0,QB0       Q1,QB1       Q2,QB2       Q3,QB3
                                           └────────────┴─────┬──────┴────────────┘
                                                         [hual_xor4]─X─►[hual_dff]─► RAW
                                                                 CK = PH2B ┘
RAW, CLK ─► hual_vn4w (SystemVerilog, not built yet) ─► bits[3:0], nbits[2:0], valid
```

The entropy latch (`hual_es`) and the XOR tree (`hual_xor4`) are drawn by
klayout.db scripts. Every bench of `signoff/hual.toml` simulates their
capacitance-only extraction. The generator (`hual_ngen`) and the flip-flop
(`hual_dff`) are not drawn and are simulated as schematics, with wire loads
estimated from the kit's per-micron capacitance.

| Layout | Area | DRC (Magic, KLayout) | LVS (netgen) | Picture |
|---|---|---|---|---|
| `hual_es` | 620.6 um2 | clean | match | `doc/hual_es_layout.png` |
| `hual_xor4` | 321.3 um2 | clean | match | `doc/hual_xor4_layout.png` |

(`signoff run signoff/hual_es.toml` and `signoff/hual_xor4.toml`, run D:
SIGNOFF PASS on both.)

## Results

The figures are from run D, `signoff run signoff/hual.toml` on the circuits
of this commit (2026-12-23, 8 cores), with the latch and the XOR extracted
and the generator and flip-flop as schematics. Its verdict is SIGNOFF OPEN:
everything that failed stands in `signoff/pending`. signoff prints "on the
schematic" for every row whose bench also holds an undrawn block.

| Row (locked limit) | Limit | Figure (run D) | Where | Status |
|---|---|---|---|---|
| pattern_1mv_tt: errors at ±1 mV | 0 | 0 | tt | met |
| pattern_2mv: errors at ±2 mV | 0 | 0 in all 12 runs | tt, ss, ff × 1.5/1.95 V × -40/105 C | met |
| power_tt | ≤ 250 uW | 248.5 uW | tt, 1.8 V, 27 C | met, 0.6% margin |
| offset_sigma (50 samples a corner) | ≤ 1.2 mV | 1.27 / 1.23 / 1.44 mV | tt / ss / ff | missed (pending) |
| offset_sigma_stretch | ≤ 0.8 mV | 1.44 mV | ff | missed (stretch, gates nothing) |
| noise_rms (.noise estimate) | ≥ 0.6 mV | 0.605 / 0.619 / 0.603 mV | tt / ss / ff at -40 C | met, 0.5% margin |
| tres_slow | ≤ 4 ns | 7.49 ns | ss, 1.5 V, -40 C | missed (pending) |
| eq_residual | ≤ 60 uV | 46.0 uV | ss, 1.5 V, -40 C | met |
| eq_loop_stability | ≥ 45 deg | 60.9 / 74.9 / 76.8 deg | ss / tt / ff | met |
| xor_bias_median, model_tres_agreement, hmin_post_stretch | | not built | | pending |
| vn_bench, vn_exe, vn_reset, flow_* | | not built | | pending |

Project rows (`signoff/hual.toml`), run D: offset_mean (flip point without
mismatch, ±0.66 mV) 0.09 / -0.17 / 0.13 mV at tt / ss / ff; eq_residual_ends
46.0 uV worst over every corner and supply and temperature end;
ph2e_resolved (A-B when a detector sets the output latch, at least 30 mV)
854 mV or more; the generator's gaps 0.35 to 0.89 ns, phases 8.11 ns or more
at 45% and 55% duty, PH2D 0.85 ns after PH2 at ss, 1.5 V, -40 C, and falling
50 ps or more ahead of PH2; XOR tree without error, 1.495 ns at ss, 1.5 V,
-40 C; flip-flop without error, setup 0.040 ns and hold 0.096 ns at worst.
xor4_disturbance (a held latch output or XOR node at most 10% of the supply
off its rail) is missed, 12.8% at worst (ff, 1.95 V, -40 C), and stands in
`signoff/pending`.

The compensation at work (run D, `make offset-summary`, extracted latch):

| Corner | sigma of d | sigma of the residual | slope on d | part not following d |
|---|---|---|---|---|
| tt | 5.62 mV | 1.27 mV | 0.19 | 0.68 mV |
| ss | 5.72 mV | 1.23 mV | 0.19 | 0.56 mV |
| ff | 5.53 mV | 1.44 mV | 0.21 | 0.82 mV |

On the schematic (17 samples a corner, scratch runs of design-log note 9) the
slopes are 0.12 / 0.09 / 0.14 and the residual 1.00 / 0.76 / 1.16 mV. The
drawn drain nodes DL and DR carry 4.3 to 4.4 fF of wiring, which roughly
doubles the slope (design-log note 18b), so the next step is in the latch's
layout.

Speed against power: tres at ss is 5.61 ns on the schematic and 7.49 ns
extracted (PH2 to PH2D 0.91 ns, PH2D to 30 mV 3.06 ns, 30 mV to 90% of VDD
3.53 ns, run D). The regeneration e-fold there is about 0.6 ns, set by 54 uS
per inverter against about 20 fF per gate node. The 4 ns row needs about 1.6
times the inverter current, which at tt would take the analog power from
248.5 uW well past the 250 uW row (design-log notes 12 and 18c).

Figures that explain them (pattern bench, tt, 1 mV, run D): non-overlap gap
0.50 ns, CLK to RAW 0.56 to 0.59 ns, capture setup margin 6.04 ns and hold
margin 13.51 ns, longest (1,1) overlap of a latch output 0.33 ns. The capture
setup margin is 0.04 ns at ss, 1.5 V, -40 C and 2 mV, the thinnest of the 13
pattern runs. Noise bench at -40 C, extracted: C_A 23.0 / 20.2 / 23.0 fF at
tt / ss / ff.

## Planted faults

Each is a patch that signoff applies to a copy of the project; its first lines
say that it is a deliberate test bug. Both were caught in run D.

| Fault | Patch | Row that must fail |
|---|---|---|
| 1, SE and SX NMOS phases swapped in the latch | `tests/faults/se_sx_swap.patch` | eq_residual |
| 3, a PH1B line routed over node A only in the latch's layout | `tests/faults/phase_over_a.patch` | offset_mean (extracted) |
| 2, a one-sided slip in the latch | not built (with the model) | xor_bias_median |
| 4, two waiting-table entries swapped | not built (with the logic) | vn_bench |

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
`build/gds/` only), runs `signoff lock`, then `signoff run` whole on every
configuration in `signoff/`, and prints `signoff/pending`. `make
offset-summary` prints d against the residual offset and its two parts from
the last run, `make bench-times` each bench's time, `make blocks` the leaf
blocks' own benches at each corner, `make crossings` each block's shortest
bench at the crossings of the operating ranges (outside CI, results in
`doc/crossings.md`), and `make plots` the layout pictures.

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
  (`blk_*.sp`), the crossings configuration, and the summary scripts.
  `pattern_sources.inc` is generated from `tests/cases/pattern64.txt` by
  `gen_pattern.py`.
- `tests/`: tests of the project's own scripts, the project's test inputs
  (`tests/cases/`) and the planted faults (`tests/faults/`).
- `signoff/`: configurations (`hual.toml`, and `hual_es.toml`,
  `hual_xor4.toml` for the drawn blocks), the locked limits, the pending list.
- `doc/`: the design log, the design review table (`design_review.rst`), the
  crossings table and the layout pictures.

## Bench times

Run D on 8 cores, one thread per ngspice run (R15), with `make crossings`
running beside it on two more: the whole `signoff run signoff/hual.toml` took
about 17 minutes, the `spec` check 892 s, the two faults 22 s. Per bench,
summed over its runs, with its longest run (`make bench-times`): pattern 13
runs, 1537 s (148 s); offset 153 runs, 3833 s (34 s); tres 94 s; eqres 13
runs, 57 s; noise 2 s; stability 2 s; blk_ngen 24 runs, 250 s; blk_xor4 12
runs, 799 s (76 s); blk_dff 12 runs, 477 s (43 s). The two drawn blocks'
configurations take about a minute each.
