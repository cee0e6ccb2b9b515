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
   rail. Open: wider switches and inverters of the same gate area are the next
   attempt.

5. **Resolution is slow at the slow corner.** tres at ss, 1.5 V, -40 C:
   6.6 ns against 4 ns. Cause: the same 21 uS against about 10 fF on each
   latch node, a regeneration time constant near 0.5 ns. Open, with note 4.

## Benches

6. **The pattern bench's checks did nothing at first.** The first run printed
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
