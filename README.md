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
areas and estimated wire loads, ngspice 45, the kit's `combined` models), made
by the run named in the last column; nothing is extracted or modelled yet.
"run A" is `signoff run signoff/hual.toml` on this commit's circuits
(2026-12-22); its verdict is SIGNOFF FAIL before the pending list is applied,
SIGNOFF OPEN with it. Rows not yet met or built stand in `signoff/pending`.

| Row (locked limit) | Limit | Figure | Where | Status | Run |
|---|---|---|---|---|---|
| pattern_1mv_tt: errors at ±1 mV | 0 | 0 | tt | met (schematic) | run A |
| pattern_2mv: errors at ±2 mV | 0 | 0 | tt, ss, ff × 1.5/1.95 V × -40/105 C | met (schematic; the row asks for extracted) | run A |
| power_tt | ≤ 250 uW | 93.2 uW | tt, 1.8 V, 27 C | met (schematic) | run A |
| offset_sigma (50 samples) | ≤ 1.2 mV | 1.52 / 2.81 / 1.65 mV | tt / ss / ff | missed | run A |
| noise_rms (.noise estimate) | ≥ 0.6 mV | 0.93 / 0.95 / 0.95 mV | tt / ss / ff at -40 C | met (schematic) | run A |
| tres_slow | ≤ 4 ns | 6.63 ns | ss, 1.5 V, -40 C | missed | run A |
| eq_residual | ≤ 60 uV | guard: 1e6 (residual 17 uV, A-DL 1.1 mV) | ss | missed | run A |
| eq_loop_stability | ≥ 45 deg | 78.2 / 65.3 / 79.4 deg | tt / ss / ff | met (schematic) | run A |
| xor_bias_median, model_tres_agreement, hmin_post | | not built | | pending | |
| vn_bench, vn_exe, vn_reset, flow_* | | not built | | pending | |

The compensation at work (offset bench, run A, 50 mismatch samples a corner,
`make offset-summary`): the raw trip-point difference d of the two halves has
a sigma of 9.43 mV at tt, the residual offset of the same samples 1.52 mV, a
ratio of 0.16 (ss: 10.05 against 2.81 mV; ff: 9.02 against 1.65 mV). The
latch is not yet at its 1.2 mV row; `docs/design-log.md` says why.

Figures that explain them (pattern bench, tt, 1 mV, run A): smallest applied
step 0.98 mV, non-overlap gap 0.41 ns, PH2D delay 1.06 ns, CLK to RAW 0.47 to
0.50 ns, capture setup margin 7.6 ns and hold margin 12.3 ns, C_A 10.9 fF as
the bench's capacitor sees it.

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
from the last run; `make blocks` runs the leaf blocks' own benches at each
corner.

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

## Bench times

Measured in run A on 8 cores, one thread per ngspice run (R15): the whole
`signoff run` took about 7 minutes, of which the `spec` check took 428 s.
