# Crossings of the operating ranges

The specification's corners pair slow process with the cold end, the low
supply and high resistors and capacitors, and fast process with the hot end,
the high supply and low resistors and capacitors. The crossings that these
ranges also allow are run once, outside CI, by `make crossings`: each block's
shortest bench at every crossing below, on the schematic. The corners that
cross the passives are defined in `signoff/crossings.toml`, which includes
`signoff/hual.toml`. Supply and temperature are set with `--at` on the ss and
ff corners.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v5 | ss | 1.5 V | -40 C | high |
| ss_cold_1v95 | ss | 1.95 V | -40 C | high |
| ff_hot_1v5 | ff | 1.5 V | 105 C | low |
| ff_rc_high | ff | 1.95 V | 105 C | high |
| ss_rc_low | ss | 1.5 V | -40 C | low |

The design contains no resistor or capacitor device of the kit. The passive
corners reach it through the wire loads of `hual_core` and the benches, which
follow the kit's capacitor corner (`sw_fox_cap`, 19% either way).

All figures below are from run X3 (`make crossings` on the cells of the
commit that README.md's run D names, sky130 `combined` models), whose logs
and tables are in `build/signoff/crossings/`. An earlier run, X2, on the
latch before its bias leg and output stage were resized, gave the same
figures for the generator, the XOR tree and the flip-flop to the digits
shown. The latch
and the XOR tree are simulated from their extracted layouts, the generator
and the flip-flop as schematics. Each bench runs as it is, so its rows are
judged at the crossing with their own limits. The generator's rows run at
45% and 55% input duty, and the worse of the two is given. Every crossing
passes.

## Entropy latch (hual_es)

The eqres bench prints 1e6 uV when its forcing cycles did not decide both
ways or when A-DL exceeds 1 mV at the end of equalization. The noise bench
runs at the crossing's temperature, so at the hot crossings it is outside the
row's own condition of -40 C.

| Crossing | eq_residual (60 uV or less) | A-DL at the end of equalization | noise_rms (0.6 mV or more) | Result |
|---|---|---|---|---|
| ss_cold_1v5 | 46.0 uV | 67 uV | 0.619 mV | pass |
| ss_cold_1v95 | 0.17 uV | 0.12 uV | 0.600 mV | pass |
| ff_hot_1v5 | 0.27 uV | 0.47 uV | 0.781 mV | pass |
| ff_rc_high | 3.6 uV | 2.4 uV | 0.776 mV | pass |
| ss_rc_low | 46.0 uV | 86 uV | 0.619 mV | pass |

The residual has least margin at the ss corner itself, the noise at slow
and cold at 1.95 V, where it is 0.600 mV against 0.6 mV. The passives move
neither.

## Phase generator (hual_ngen)

blk_ngen with the core's loads, limits as in `signoff/hual.toml`: gaps 0.3 to
1.0 ns, phases 8 ns or more, PH2D rising after PH2 and falling no later.

| Crossing | Gap PH1 to PH2 | Gap PH2 to PH1 | PH1 at 45% duty | PH2 at 55% duty | PH2 to PH2D | PH2D falls ahead of PH2 | Result |
|---|---|---|---|---|---|---|---|
| ss_cold_1v5 | 0.832 ns | 0.861 ns | 8.16 ns | 8.14 ns | 0.851 ns | 0.203 ns | pass |
| ss_cold_1v95 | 0.497 ns | 0.507 ns | 8.52 ns | 8.48 ns | 0.512 ns | 0.079 ns | pass |
| ff_hot_1v5 | 0.593 ns | 0.604 ns | 8.40 ns | 8.40 ns | 0.569 ns | 0.087 ns | pass |
| ff_rc_high | 0.419 ns | 0.428 ns | 8.57 ns | 8.58 ns | 0.405 ns | 0.053 ns | pass |
| ss_rc_low | 0.821 ns | 0.850 ns | 8.18 ns | 8.15 ns | 0.853 ns | 0.198 ns | pass |

## XOR tree (hual_xor4)

| Crossing | Parity errors (none allowed) | Delay (1.5 ns or less) | Result |
|---|---|---|---|
| ss_cold_1v5 | 0 | 1.495 ns | pass |
| ss_cold_1v95 | 0 | 0.731 ns | pass |
| ff_hot_1v5 | 0 | 0.752 ns | pass |
| ff_rc_high | 0 | 0.480 ns | pass |
| ss_rc_low | 0 | 1.495 ns | pass |

The delay at the slow, cold, low-supply end is 5 ps inside its limit.

## Capture flip-flop (hual_dff)

| Crossing | Capture errors (none allowed) | Setup (0.5 ns or less) | Hold (0.2 ns or less) | Result |
|---|---|---|---|---|
| ss_cold_1v5 | 0 | 0.040 ns | 0.096 ns | pass |
| ss_cold_1v95 | 0 | 0.014 ns | 0.042 ns | pass |
| ff_hot_1v5 | 0 | 0.011 ns | 0.045 ns | pass |
| ff_rc_high | 0 | 0.008 ns | 0.029 ns | pass |
| ss_rc_low | 0 | 0.046 ns | 0.091 ns | pass |
