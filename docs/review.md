# Hual: the design review's findings and what answers each

One row per finding of the design review of the plan (R1 to R15, in the
review's order). "Shown by" names the bench figure or test that answers the
finding, in the run that README.md names; "pending" says why not yet.
Figures are from the schematic, run B of README.md, unless a row says otherwise.

| Finding | What it asked | Shown by | State |
|---|---|---|---|
| R1 offset and noise on the capacitances | budget C_A and CD; noise and offset benches print C_A | `noise.ca_ff` (C_A at 10 GHz), `offset.ca_ff` (C_A as the bench's 1 fF step sees it), `offset.d_mv` against `offset.offset_mv` (`make offset-summary`); CD is read from the residual's ratio, not printed as a figure | C_A printed; CD not printed as a figure yet: pending with layout |
| R2 trip points stored at one bias, decided at another | footer on PH2D, delayed by four or more regeneration time constants | `pattern.ph2d_ns` (PH2D after PH2 at the cells), `blk_ngen.ph2d_delay_ns` at each corner; `tres` prints the flip point after each forced decision | the stored and deciding trip points with the footer off and on are not printed as separate figures: pending |
| R3 capture raced the output gating; 1,1 reached the XOR | NAND SR latch on the gate nodes, complementary outputs | `pattern.setup_margin_ns`, `pattern.hold_margin_ns`; rows `dff_setup`, `dff_hold`, `xor4_function` | answered in the schematic |
| R4 the gap amplifies; figures referred to different inputs | every imbalance referred to A-B at the instant SE opens | every latch bench finds PH1 falling at the cell (`tph1f_ns`) and lands its step there; `pattern.step_min_mv` and the step check inside `pattern.errors` | answered |
| R5 RAW into the post-processor was a same-edge race | logic samples on the opposite edge; CLK to RAW min and max printed | `pattern.clk_raw_min_ns`, `pattern.clk_raw_max_ns` at every corner | printed; the logic is not built yet (pending) |
| R6 the capture edge reset the latch outputs at ff | SR latch; setup and hold margins at every corner | `pattern.setup_margin_ns`, `pattern.hold_margin_ns` in all 13 pattern runs | answered in the schematic |
| R7 equalization could not clear the previous decision at ss | low-threshold devices, a bias leg per side | `noise.i_inv_ua` 2.5 uA, `noise.gm_us` 54 uS, `noise.rse_kohm` 41 kohm at ss, -40 C; `eqres` 5.5 uV with its guards passed | answered in the schematic (docs/design-log.md notes 2 and 4) |
| R8 the footer changed the operating point (as R2) | delayed footer | as R2 | as R2 |
| R9 eq_residual could pass a latch that never equalized | guards: both forced decisions taken, A-DL and B-DR under 1 mV | `eqres.decided_both`, `eqres.equalized`, `eqres.a_dl_uv`, `eqres.b_dr_uv`; eqres prints 1e6 when a guard fails (it did, design-log note 4) | answered; planted fault 1 pending |
| R10 noise fell below 0.6 mV at the proposed CG | C_A near 12 fF where C(V) is largest; noise row at every process corner at -40 C | `noise.vn_mv`, `noise.ca_ff` at tt, ss, ff, all at -40 C (the locked row's `at`) | answered in the schematic |
| R11 capacitor budget (as R1) | narrow long inverters, minimum switches | as R1 | as R1 |
| R12 offset budget left out terms | injection, bias tracking, lower gain at ff; 50-sample sigma has 10% error | per-device sensitivity runs (design-log notes 3 and 7): SE injection and the inverters' ratio at ff are what is left; ff is the worst corner, 1.43 mV | open: the row is missed (pending) |
| R13 4 ns and 60 uV out of reach at ss | low-threshold inverters and switches; gm and switch resistance at ss | `noise.gm_us`, `noise.rse_kohm`, `tres.tres_ns` 5.47 ns, `eqres.residual_uv` 5.5 uV at ss | 60 uV met; 4 ns open (pending); gm 54 uS, under the plan's 60 uS |
| R14 gap against phase length, hold race | gap 0.3 ns or more at ff, 1.0 ns or less at ss; phases 8 ns or more | rows `ngen_gap12`, `ngen_gap21`, `ngen_ph1_width`, `ngen_ph2_width` at every corner; `pattern.gap_ns` | answered in the schematic at the three corners (45% and 55% duty checked by hand, not in CI); at ff, 1.95 V, -40 C the pattern bench measures 0.29 ns, under 0.3 ns, a temperature end that the plan's budget does not name |
| R15 CI time set by the model | 48 latches a model run; bench times recorded | README, "Bench times" | recorded for the circuits; the model is not built |
