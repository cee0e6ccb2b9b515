# Hual

Hual is a latch-based true random number generator macro on SkyWater 130 nm
(kit `sky130`, 1.8 V core devices) that seeds the key and nonce generator of a
MACsec engine. Four auto-zeroed entropy latches decide once per cycle of a
50 MHz clock; their decisions are XORed and captured as RAW. Each latch stores
its own trip point on its gate node while it equalizes, so that it starts its
decision at its own metastable point: this mismatch self-compensation, without
trim, calibration loop or feedback, is what keeps each latch's residual offset
near its noise. A 4-bit von Neumann post-processor with waiting follows in
logic (not built yet).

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

## Results

All figures below are from the **schematic** (hand-written SPICE with junction
areas and estimated wire loads, ngspice 45, the kit's `combined` models);
nothing is extracted or modelled yet. They come from "run B":
`signoff run signoff/hual.toml` on the circuits of this commit (2026-12-22,
8 cores), whose verdict is SIGNOFF OPEN: every failure stands in
`signoff/pending`. Rows that ask for an extracted layout are met on the
schematic only, and say so.

| Row (locked limit) | Limit | Figure (run B) | Where | Status |
|---|---|---|---|---|
| pattern_1mv_tt: errors at ±1 mV | 0 | 0 | tt | met (schematic) |
| pattern_2mv: errors at ±2 mV | 0 | 0 in all 12 runs | tt, ss, ff × 1.5/1.95 V × -40/105 C | met on the schematic; the row asks for extracted |
| power_tt | ≤ 250 uW | 167.7 uW | tt, 1.8 V, 27 C | met (schematic) |
| offset_sigma (50 samples a corner) | ≤ 1.2 mV | 1.25 / 1.07 / 1.43 mV | tt / ss / ff | missed (pending) |
| offset_sigma_stretch | ≤ 0.8 mV | 1.43 mV | ff | missed (stretch, gates nothing) |
| noise_rms (.noise estimate) | ≥ 0.6 mV | 0.72 / 0.78 / 0.72 mV | tt / ss / ff at -40 C | met on the schematic |
| tres_slow | ≤ 4 ns | 5.47 ns (2.57 ns at tt, run C) | ss, 1.5 V, -40 C | missed (pending) |
| eq_residual | ≤ 60 uV | 5.5 uV (A-DL 0.46 mV); 4.5 uV at tt, run C | ss, 1.5 V, -40 C | met on the schematic |
| eq_loop_stability | ≥ 45 deg | 75.6 / 65.2 / 77.1 deg | tt / ss / ff | met (schematic) |
| xor_bias_median, model_tres_agreement, hmin_post_stretch | | not built | | pending |
| vn_bench, vn_exe, vn_reset, flow_* | | not built | | pending |

Run C: `signoff sim signoff/hual.toml tres --corner tt` and the same for
eqres, on the same circuits, for the two rows that the specification sets at
ss alone.

Project rows (`signoff/hual.toml`), run B, all met on the schematic:
offset_mean (flip point without mismatch, ±0.66 mV) 0.00 mV at every
corner; ngen_gap12 0.46 / 0.76 / 0.37 ns and ngen_gap21 0.45 / 0.76 / 0.37 ns
(tt / ss / ff, 0.3 to 1.0 ns); phases 9.2 ns or more; PH2D falls 41 ps or more
ahead of PH2; XOR tree without error, 0.59 ns at ss; flip-flop without error,
setup -0.014 ns and hold 0.123 ns at ss, the worst corner for both.

The compensation at work (offset bench, run B, 50 mismatch samples a corner,
`make offset-summary`): the raw trip-point difference d of the two halves has
a sigma of 7.23 mV at tt and the residual offset of the same samples 1.25 mV,
a ratio of 0.17 (ss: 7.60 against 1.07 mV; ff: 6.89 against 1.43 mV). The
latch is not yet within its 1.2 mV row at tt and ff; `docs/design-log.md`
says why and what was tried.

Figures that explain them (pattern bench, tt, 1 mV, run B): smallest applied
step 0.996 mV, non-overlap gap 0.42 ns, PH2D 1.06 ns after PH2, CLK to RAW
0.46 to 0.49 ns (0.34 to 0.98 ns over all corners and ends), capture setup
margin 7.6 ns (4.8 ns at worst, ss, 1.5 V, -40 C) and hold margin 12.2 ns,
C_A 18.6 fF as the bench's 1 fF step sees it. Noise bench at ss, -40 C: 2.5 uA
and 54 uS per inverter, SE 41 kohm. At ff, 1.95 V, -40 C the gap is 0.29 ns,
under the plan's 0.3 ns (the plan sets it at ff, 105 C, where it is 0.37 ns).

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

`make test` checks that generated files are current, runs `signoff lock`, then
`signoff run` whole on every configuration in `signoff/`, and prints
`signoff/pending`. `make offset-summary` prints d against the residual offset
from the last run, `make bench-times` each bench's time, and `make blocks`
runs the leaf blocks' own benches at each corner.

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE (`hual_es`, `hual_ngen`,
  `hual_xor4`, `hual_dff`, and the wiring-only top `hual_core`).
- `benches/`: plain ngspice decks, one for each transistor row (`pattern`,
  `offset`, `noise`, `tres`, `eqres`), the stability bench
  (`stability.py`, a loop break in a copy of the simulated netlist), the
  latch benches' shared fixture and searches (`latch_*.inc`), and the leaf
  blocks' benches (`blk_*.sp`). `pattern_sources.inc` is generated from
  `tests/cases/pattern64.txt` by `gen_pattern.py`.
- `tests/cases/`: the project's own test inputs (the 64-cycle sign pattern).
- `signoff/`: configuration, the locked limits, the pending list.
- `docs/`: `design-log.md` (each design failure, its cause and fix),
  `review.md` (the design review's findings and what answers each).
- `doc/design_review.rst`: the cases of the plan's second review that held.

## Bench times

Run B on 8 cores, one thread per ngspice run (R15): the whole
`signoff run` took about 9 minutes, the `spec` check 519 s. Per bench, summed
over its runs, with its longest run (`make bench-times`): pattern 13 runs,
824 s (74 s); offset 153 runs, 2579 s (25 s); tres 19 s; eqres 2 s; noise
1 s; stability 1 s; blk_ngen 44 s; blk_xor4 58 s; blk_dff 243 s (83 s).
