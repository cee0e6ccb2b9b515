# Hual design log

One note per design failure met on the way: what failed, its cause, its fix.
Figures are from the schematic (ngspice 45, sky130 `combined` models) unless a
note says otherwise; each names the bench or scratch run that gave it.

## Entropy latch (hual_es)

1. **Low-threshold PMOS switches would not simulate.** The first cut drew SE
   and SX as transmission gates with `pfet_01v8_lvt` at L = 0.15 um; ngspice
   stopped with "could not find a valid modelname". Cause: the kit's
   low-threshold PMOS has no model bin under L = 0.35 um. Fix: L = 0.35 um, and
   then (note 3) no low-threshold PMOS in the switches at all.

2. **Standard-threshold inverters starve at the slow corner.** A scratch DC
   sweep of self-biased inverters (W 0.84/0.42 um, L 1 um) at ss, 1.5 V,
   -40 C gave 22 nA with a standard PMOS and 1.1 uA with a low-threshold one.
   Cause: Vtn + |Vtp| of standard devices fills the 1.5 V supply when cold.
   Fix: low-threshold inverters on both sides (R7, R13), the PMOS drawn at twice
   the NMOS area because its mismatch coefficient is twice as large.

3. **Residual offset of the first cut was set by the switches.** Offset bench,
   tt, one mismatch sample: d = -18.1 mV, offset -5.9 mV. A sensitivity run
   (a 10 mV gate shift on one device at a time, nominal otherwise) gave, per
   10 mV: inverter NMOS 0.69 mV, inverter PMOS 0.63 mV, SE low-threshold PMOS
   0.40 mV, SX low-threshold PMOS 0.34 mV, SE NMOS 0.13 mV, SX NMOS 0.12 mV.
   Weighted by each device's threshold sigma, the two lvt PMOS switch halves
   gave 1.1 and 1.0 mV per side, more than the inverters (0.6 and 0.75 mV).
   Cause: the lvt PMOS's L = 0.35 um and its 10.9 mV um coefficient make its
   channel charge, and so its injection, the least matched in the cell.
   Fix: SE is a lone low-threshold NMOS (it only ever passes the trip point);
   SX keeps a PMOS for the high level, but a minimum standard one, which is on
   only after the decision. Same sample after the fix: d = -21.3 mV,
   offset -2.8 mV. Per 10 mV now: inverter NMOS 0.61, PMOS 0.65, SE NMOS 0.28
   (no longer cancelled by a PMOS half), SX NMOS 0.19, SX PMOS 0.09 mV: about
   1.7 mV sigma in all, still over the 1.2 mV row (open, see `signoff/pending`).
   The inverters' share is the charge shared with the drain nodes when SX
   closes (2 CD/C_A of d, R1); the next step is a larger C_A, which the noise
   row allows (0.93 mV at -40 C against 0.6 mV, noise bench).

4. **Equalization does not finish at the slow corner.** eqres at ss, 1.5 V,
   -40 C: the residual itself is 17 uV, but A - DL is 1.1 mV at the end of
   equalization, so the bench prints its failing value (R9 guard). Cause: at
   that corner each inverter carries 1.06 uA (gm 21 uS) and SE is 116 kohm at
   the trip point (noise bench, ss, -40 C), so the loop settles with about
   C_A (1/gm + R_SE) = 1.6 ns against a 9 ns phase after slewing from the
   rail. Fix: SE twice minimum width and inverters of three times the W/L
   (variant D, note 7): at ss SE is 41 kohm and each inverter carries 2.5 uA
   (54 uS); eqres then reads 5.5 uV with A - DL at 0.46 mV (run B).

5. **Resolution is slow at the slow corner.** tres at ss, 1.5 V, -40 C:
   6.6 ns against 4 ns. Cause: the same 21 uS against about 10 fF on each
   latch node, a regeneration time constant near 0.5 ns. With variant D
   (note 7) 5.47 ns (run B): the current rose, but so did the gate
   capacitance that the offset and noise rows settle. Open.

6. **The drains ran off in the gap, and the latch started far from its
   metastable point (ss).** A waveform of the tres run at ss (second cut, W/L
   of the inverters raised 2.8 times): when SE opened, its channel charge
   pulled A and B down by about 4 mV together; in the gap the free drains
   amplified that to 0.14 V of common mode, and when SX closed the pair sat
   off the inverters' high-gain region. A - B barely grew for 1.5 ns, and
   the output NANDs, enabled with the footers, then kicked the undecided pair
   by 2.3 mV through their gate-drain capacitance. Cause: common-mode charge
   injection, amplified by the gap like a signal (R4), and output gates that
   switch before the decision. Fix: a half-size dummy on PH1B beside each SE
   (PH1B was otherwise unused), and the NANDs enabled on PH2E, PH2D through a
   local two-inverter delay. Without the dummy (variant E1 below) the offset
   at ss was 2.9 mV sigma and did not follow d at all.

7. **Offset against speed, the variants tried.** Each variant is a scratch run
   that the repository does not keep and cannot reproduce (`signoff sim` on an
   edited copy of the cell, 24 mismatch samples a corner; sigma in mV; tres and
   eqres at ss, 1.5 V, -40 C; schematic):

   | variant | inverters (lvt) | SE | dummy | CG | offset tt / ss / ff | tres ss | eqres ss |
   |---|---|---|---|---|---|---|---|
   | A, first cut | N 0.42/1, P 0.84/1 | 0.42 | no | 0.42/0.5 | 1.52 / 2.81 / 1.65 (50 samples) | 6.63 ns | fails guard (A-DL 1.1 mV) |
   | B | N 0.7/0.6, P 1.4/0.6 | 0.42 | no | 0.84/1 | not run | 5.47 ns | 7.7 uV |
   | C | as B | 0.84 | yes | 0.84/1 | 1.53 / 1.09 / 1.87 | 5.15 ns | 5.5 uV |
   | D, chosen | N 1/0.85, P 2/0.85 | 0.84 | yes | 0.42/0.5 | 1.29 / 1.00 / 1.49 | 5.47 ns | not run |
   | E1 | as D | 0.42 | no | 0.42/0.5 | 0.99 / 2.90 / 1.08 | 5.57 ns | 5.9 uV |
   | E2 | as D | 0.84 | no | 0.42/0.5 | 1.19 at tt | 6.01 ns | 5.3 uV |
   | F | N 1.4/1.2, P 2.8/1.2 | 0.84 | yes | 0.42/0.5 | stopped: noise 0.594 mV at tt, -40 C (C_A 26 fF) | 7.01 ns | 6.6 uV |

   D has the best worst corner; F, the next step in gain and area, breaks
   the noise row, so its offset runs were stopped. In the whole run of D
   (run B, 50 samples): 1.25 / 1.07 / 1.43 mV. A sensitivity run of E1 at ff (10 mV on one
   gate at a time) shows what is left: the inverters' compensation ratio is
   0.14 to 0.15 at ff (gain falls when hot), and SE's injection adds 0.18 mV
   per 10 mV of its threshold. The offset row stays open (pending) with
   D's figures; so does tres at ss, where 54 uS against about 16 fF is still
   too slow for 4 ns.

## Benches

8. **The pattern bench's checks did nothing at first.** The first run printed
   errors = 0 while its RAW check was never evaluated. Causes, each in
   ngspice's control language: `>` and `<` redirect output and input (so
   `let bit = v > vh` wrote a file), `!=` is not an operator (`ne` is),
   `compose ... values 1 -1` reads `1 -1` as one expression, `$n[k]`
   indexes the variable n, and vectors made by `let` vanish when the next
   analysis makes a new plot. Fix: `gt`, `lt`, `ne`; signs written as 0/1;
   an index through a copied vector; values carried between runs as `set`
   variables; the pattern's vectors in the constant plot. Checked by a run
   with every expected RAW bit set to 0: errors = 25, the number of ones in
   the expected stream.
