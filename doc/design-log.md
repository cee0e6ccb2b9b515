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

9. **The offset was set by the inverters' compensation at ff and by SE.**
   A sensitivity scratch run of the first circuit at ff (one gate shifted by
   10 mV at a time through a series source, no mismatch, offset bench) gave
   per 10 mV: inverter NMOS -0.66 mV of offset for -4.05 mV of d, inverter
   PMOS -0.61 mV for -5.63 mV of d, SE +0.39 mV, its dummy -0.17 mV, SX
   NMOS -0.06 mV, SX PMOS -0.09 mV. Weighted by each device's threshold sigma
   this is 0.9 mV from the inverters and 1.05 mV from the switches, 1.4 mV in
   all, as CI measured. Regressing the residual on d over 20 samples a
   corner (scratch runs, the same seeds for every variant) gave slopes of
   0.13 to 0.21, so the part that follows d was as large as the switches'.
   Cause: CD against C_A sets the slope, and the 2 um PMOS drain with its
   overlap is most of CD. Fix, in three recorded steps (offset sigma, slope
   and uncorrelated part, 17 to 20 samples, tt / ss / ff, scratch runs):

   | step | change | offset sigma (mV) | slope | uncorrelated (mV) |
   |---|---|---|---|---|
   | first circuit | | 1.42 / 1.26 / 1.67 (8 samples) | 0.17 / 0.13 / 0.21 | 0.41 / 0.66 / 0.63 |
   | attempt 1 | CG 0.84/0.85, drains shared | 1.20 / 0.85 / 1.41 | 0.12 / 0.08 / 0.16 | 0.96 / 0.69 / 1.07 |
   | attempt 2 | as 1, resolution detectors on the outputs | 1.06 / 0.80 / 1.26 | 0.12 / 0.09 / 0.15 | 0.79 / 0.57 / 0.89 |
   | attempt 3 | inverters N 1.2/1.0 and P 2.4/1.0, no CG, drains shared | 0.76 / 0.72 / 0.81 | 0.10 / 0.11 / 0.12 | 0.63 / 0.49 / 0.65 |
   | chosen | as 3, with the first circuit's CG (0.42/0.5) | 1.00 / 0.76 / 1.16 | 0.12 / 0.09 / 0.14 | 0.78 / 0.57 / 0.87 |

   The larger inverters lower d itself (5.6 mV sigma over the chosen cell's
   17 samples, 6.3 mV expected from the kit's coefficients, against 7.2 mV)
   and raise the gain. Attempt 3 and the chosen cell differ by CG alone, but
   CG shifts every later mismatch draw, so their samples differ: attempt 3
   drew d at 4.6 mV sigma, and its lower figures are mostly that. The
   spread of a 17-sample sigma is about 17%. CG stays, because C_A
   carries the compensation, and noise at -40 C is then 0.65 / 0.70 /
   0.64 mV at tt / ss / ff (noise bench, scratch run), against 0.68 / 0.73 /
   0.68 mV without it. A sensitivity run of the chosen cell at ff gives what
   is left: per 10 mV of threshold, inverter NMOS 0.56 mV of offset for
   4.0 mV of d, PMOS 0.46 mV for 5.7 mV, SE 0.32 mV, its dummy 0.13 mV,
   SX 0.05 and 0.07 mV, the detector 0.01 mV. With the footer left out
   (R2, scratch run) the inverters' shares of their d are 0.105 (NMOS) and
   0.108 (PMOS) against 0.139 and 0.080 with it, which is no better once
   weighted by their threshold sigmas, so the footer stays. Weighted, SE alone is 0.7 mV
   of the about 1.0 mV expected at ff, and a smaller SE brings back the
   common-mode run-off of note 10. The cell was changed again once it was
   drawn (notes 18, 18a, 18c and 18d): inverters at L = 0.9 um, CG at
   0.42/0.2, the bias leg at L = 0.6 um and a wider output stage.

10. **Without the SE dummy the slow corner lost its compensation.** Half-size
    SE and no dummy (variant E1 of note 7), 12 samples at ss (scratch run):
    3.0 mV, of which 2.6 mV does not follow d. A sensitivity run of the same
    cell at ss gave 0.75 mV of offset per 10 mV of the SX NMOS threshold
    (0.06 mV with the dummy). Cause: the common-mode charge that SE leaves
    runs the drains off in the gap, so SX closes between nodes 0.1 V apart
    and its threshold sets how much of that reaches the pair. A standard
    threshold dummy (A = 3.36 mV um) was tried for its better matching: at
    ss it is off and works as an overlap capacitor (1.10 mV, 12 samples),
    but at tt and ff it gave 1.8 and 2.0 mV. Fix: the half-size lvt dummy is
    kept.

11. **The output NANDs could still kick an undecided pair.** With PH2D moved
    to 0.88 ns after PH2 at ss, the old fixed PH2E delay would have enabled
    the output NANDs when A-B was near 3 mV (R24). Fix: the NANDs on A and B
    are replaced by resolution detectors, NOR(A, PH2DB) and NOR(B, PH2DB),
    skewed to trip at 0.36 to 0.42 of VDD over tt, ss, ff and the crossings
    (the latch's own trip point is at 0.45 to 0.51 VDD, scratch DC run),
    which set the SR latch. A-B is 0.78 V when the detector trips at ss
    (tres bench, schematic; 1.14 V extracted in run D of README.md), and the
    detectors draw nothing in equalization.

12. **tres_slow stays missed.** tres at ss, 1.5 V, -40 C (tres bench,
    schematic, scratch runs on the chosen latch):

    | attempt | change | tres (ns) | PH2 to PH2D / to 30 mV / to 90% (ns) |
    |---|---|---|---|
    | first circuit | | 5.47 | 1.5 / about 1.5 / 2.5 |
    | 1 | PH2D at 0.88 ns after PH2 | 5.61 | 0.88 / 1.99 / 2.70 |
    | 2 | SX N and P at 0.84 um | 4.98 | 0.88 / 1.66 / 2.44 |
    | 3 | as 2, a PMOS on each gate node, on once the detector trips | 4.81 | 0.88 / 1.69 / 2.25 |

    The earlier footer buys nothing at ss because the bias leg drops only
    15 mV there (ML is 5.5 kohm and the inverter carries 2.5 uA), so the
    footer does not change the regeneration current. The e-fold is about
    0.6 ns before and after PH2D, set by 54 uS against about 18 fF and the
    SX resistance; 4 ns needs about 0.35 ns. Wider SX raised the offset
    slope from 0.10 to 0.15 (0.91 and 0.97 mV at tt and ff, 9 samples), and
    1.6 times the inverter current would take the tt power (195 uW, pattern
    bench) past 250 uW. The chosen latch keeps minimum SX and no restoring
    PMOS; the row stays in `signoff/pending` with 5.61 ns. (SX was widened
    to 0.84 um later for the memory at ss, note 25.)

22. **tres at ss was timed from Q's flip point, not the pair's.** The flip
    point search read Q 9 ns after the step. At ss a decision near the flip
    point sets Q only after that read, so Q still shows the decision before
    it, and Q's flip point after a 1 sat 1.15 mV below the pair's (offset
    bench, ss, nominal, extracted: memory -1.15 mV on Q, -0.20 mV on the
    sign of A-B, scratch run of the offset bench with the sign read). tres
    was then taken about 1.4 mV past the pair's flip point, and read
    7.49 ns. Fix: tres searches on the sign of A-B (flip_on_pair in the
    shared search), and its crossings count only within the phase. Its
    transient, which ended at 120 ns, now runs to the end of the fifth
    cycle's evaluation (about 121 ns); the first run of the fix cut the
    falling decision off 8.3 ns after PH2 and printed the phase's end. At
    0.2 mV past the pair's flip point tres is 8.78 ns (run G). The offset
    bench still reads Q, as the capture flip-flop does.

23. **Slow decisions repeat at ss.** The model's group runs find Q's flip
    points after a 1 and after a 0 about 1.0 mV either side of their mean
    at ss (median of half the difference, 1.04 and 1.00 mV in the two
    samples), and under 0.1 mV at tt and ff. A latch
    then leaves the state that its offset favours only on a large noise
    excursion, so its stationary bias grows with the offset far faster than
    the error-function law alone gives, and the median XOR bias at ss misses
    0.3: 0.37 and 0.35 (run G). Cause: the same slow regeneration as tres_slow (note 12).
    A decision that takes most of the phase reaches Q after the capture
    edge, and RAW keeps that latch's previous decision. A floating node in
    the resolution detectors' PMOS stack was suspected first. With the
    stack turned round (PH2DB at the supply) the extracted memory at ss
    fell from 1.15 to 0.83 mV (nominal, scratch runs), so it is not the
    cause, and the cell keeps its stack. The fix is the faster regeneration
    that tres_slow needs; the attempts and the fix are in note 25.

25. **The memory at ss, the attempts.** Note 23 left the median XOR bias
    at ss at 0.37 and 0.35 against 0.3, with Q's flip points about 1 mV
    either side of their mean. Each attempt is a scratch run of the model's
    bench at ss, `signoff sim signoff/hual.toml model --corner ss`, two
    samples, on the extracted latch, in a clone of the commit before it,
    and the offset bench at tt and ff (50 samples) where it is named:

    | attempt | change | bias_median | memory (mV) | e-fold after the footer (ns) | offset_sigma tt / ff (mV) |
    |---|---|---|---|---|---|
    | before (run G) | | 0.372 / 0.350 | 1.04 / 1.00 | 1.02 / 0.90 | 1.27 / 1.44 |
    | 1 | detector pull-downs DAN1 and DBN1 at 0.42 um, a higher trip point | 0.350 / 0.313 | 0.94 / 0.90 | 1.01 / 0.89 | not run |
    | 2 | SX NMOS at 0.84 um, PMOS at 0.42 um | 0.355 / 0.068 | 0.21 / 0.27 | 0.64 / 0.65 | 1.32 / 1.51 |
    | 3 | SX NMOS and PMOS at 0.63 um | 0.251 / 0.308 | 0.29 / 0.27 | 0.86 / 0.75 | not run |
    | 4 | SX NMOS and PMOS at 0.84 um | 0.041 / 0.194 | 0.20 / 0.23 | 0.65 / 0.66 | 1.29 / 1.47 |
    | 5 | 4 and 1 together | 0.056 / 0.202 | 0.20 / 0.23 | 0.64 / 0.66 | not run |

    The detector's trip point buys little: Q is set a fraction of an e-fold
    sooner. The SX switches are in the regeneration loop, and at minimum
    width their resistance set most of the e-fold at ss. Chosen: attempt 4.
    On the extracted latch it costs the offset 0.02 to 0.06 mV (1.29 mV at
    ss, offset bench, 50 samples), far less than the schematic's slope in
    note 12 suggested, and 0.1 uW of power at tt (248.6 uW, pattern bench);
    tres at ss falls from 8.78 to 6.82 ns (tres bench), and the capture's
    setup margin at ss grows from 0.04 to 0.83 ns (pattern bench). The
    cell keeps its detectors.

26. **The wider SX took the noise under 0.6 mV at ff.** The first whole run
    with SX at 0.84 um read 0.595 mV at ff, -40 C (noise bench, extracted)
    against 0.6 mV: the wider switch adds its junction and overlap to C_A.
    Two cuts of C_A were tried (extracted, ff; noise bench at -40 C, offset
    bench with 50 samples; scratch runs, and two whole runs stopped before
    run H for the first and last rows):

    | change | noise (mV) | offset_sigma (mV) |
    |---|---|---|
    | SX at 0.84 um alone | 0.595 | 1.47 |
    | and the compensation gate capacitors at L 0.15 um | 0.597 | 1.63 |
    | and the detector pull-downs DAN1 and DBN1 at 0.42 um | 0.603 | 1.48 |
    | both cuts | 0.605 | 1.65 |

    The shorter compensation gate capacitor raised the offset at ff by a
    tenth. A likely cause, not checked on its own: the capacitor sits near
    its threshold at the trip point, so its capacitance follows its
    threshold, whose mismatch grows at minimum length.
    Fix: the detector pull-downs at 0.42 um (attempt 1 of note 25), which
    raise the detector's trip point at ss from 0.42 to 0.43 of VDD; the
    compensation gate capacitors keep L 0.2 um. Noise bench, extracted,
    -40 C: 0.604 / 0.615 / 0.603 mV at tt / ss / ff (scratch runs). Whole
    run: run H.

27. **The model's resolution time misses at ss in one sample.** With SX at
    0.84 um the group deck's latches resolve within the phase at ss, and
    the worst of sample 1 takes 8.24 ns against the model's 6.35 ns (22.9%,
    run H; 16.6% in sample 2). The slow ones are falling decisions on
    latches whose pair flip point, searched after an unforced previous
    decision, sits 0.08 to 0.2 mV above the mean of Q's flip points: after a
    forced 1 their true flip point is nearer the 0.2 mV trial. Fix: the
    pair's flip points searched after a forced 1 and after a forced 0
    (note 28), which first seemed to need two more cycles a run, about a
    fifth more model time.

29. **Where the tt power goes (R26).** The pattern bench now gives each
    block a supply pin of its own (hual_core's VDDES, VDDNG, VDDXOR and
    VDDFF, joined at the macro's boundary) and prints each block's mean
    supply current over each phase. On the latch of run H (run P0 below,
    tt, 1.8 V, 27 C, 1 mV) the 247.3 uW split into 185.2 uW for the four
    latches, 52.6 uW for the generator, 7.4 uW for the XOR tree and
    2.1 uW for the flip-flop. The latches draw 122 uA in all through PH1
    (30.5 uA each, 104 uW), 72 uA through PH2D (57 uW, the regeneration
    with the footer on), 145 uA in PH2 before PH2D (8 uW) and 171 uA in
    the gaps (15 uW, mostly the swing from the rails back to the trip
    point when SE closes). A scratch transient of one extracted latch at
    tt (eqres fixture, 20 mV decisions) shows the regeneration as 58 to
    109 uA for about 1.5 ns after PH2D and nothing once decided, so the
    crowbar lasts as long as the swing does.

30. **The latch's current at ss cannot be doubled within the noise,
    offset and power rows (R26, R28, R32, R33).** A scratch sweep of DC
    operating points of one latch in equalization, output latch decided,
    over 270 sizings at the present gate area (inverter L from 0.45 to
    0.9 um, an NMOS bias leg from 0.6 to 2.5 um long, with and without a
    PMOS leg and header) put the least tt-to-ss current spread at 3.3, and
    those sizings lift VM at ss to 0.79 to 0.81 V with SE at 0.7 to
    1.3 Mohm (R33). Sizings that keep VM near 0.7 V spread 3.7 to 4.8, so
    10 uA at ss costs 40 to 58 uA a latch at tt. Six candidates were then
    drawn by layout/hual_es.py from their schematics and run extracted
    (run S below), against the then latch A (N 1.2/0.9, P 2.4/0.9, ML
    0.42/0.6): B (N 2.16/0.5, P 2.88/0.75, ML 0.42/1.3), C (N 1.8/0.5,
    P 2.4/0.75, ML 0.42/1.3), D (C with a later PH2D), E (N 1.62/0.5,
    P 2.4/0.7, ML 0.42/1.3), F (N 1.8/0.6, P 3.6/0.6) and G (A with the
    footer at 0.5 um). Their figures stood in a table here. They were drawn on the
    channel-track template, about 6 fF more on A and B and 4.3 fF more on
    DL and DR than their schematics, so the verdict below belongs to that
    template (R37). The study of note 39 replaces the table.

    The currents are the noise bench's at ss (-40 C, output latch
    decided) and the pattern bench's mean over PH1 at tt. Offset is the
    sigma of 17 samples at ff. Each candidate's extracted netlist draws
    its mismatch in its own order (sigma of d 4.6 to 6.7 mV over the same
    17 seeds), so the slope and the part that does not follow d compare
    better than the sigma (A 0.25 and 1.02 mV, B 0.31 and 1.55 mV, C 0.31
    and 2.26 mV, D 0.39 and 1.32 mV, E 0.28 and 1.32 mV, F 0.21 and
    0.93 mV).

    Three attempts on the current at ss, each faster than A at ss and each
    failing another row. B and C shorten the inverters and let a longer
    bias leg hold tt, so that the footer releases the full NMOS after the
    decision: tres at ss falls to 4.55 and 4.71 ns, but the shorter
    channels lose gain (slope 0.31) and the footer's step moves the latch
    to a transfer curve it did not store (R2), which doubles the part that
    does not follow d at ff, where PH2D comes 0.33 ns after PH2. D delays
    PH2D and halves that part again, but the slope rises to 0.39. F adds
    current without a leg and meets 10 uA at ss, yet still reads 4.43 ns,
    because gm per uA falls as the inverters leave weak inversion, and it
    costs 86 uW at tt. Every faster candidate also reads less noise at
    the same C_A (stronger inverters settle the node with less of their
    own noise, schematic noise bench at tt: 0.686 mV for A, 0.669 mV with
    A's NMOS and B's PMOS, 0.644 mV for B), and A stands only 0.003 mV
    over the noise row at ff. E, C with 8% less gate area, wins back the
    noise at tt and ff but not at ss (0.589 mV). Fix, for now: the latch
    keeps its sizes. tres_slow stays in signoff/pending with 6.70 ns, as
    no candidate met it together with the noise and power rows on that
    template. The drawn wiring costs 2.3 ns at ss (4.36 ns on A's
    schematic), which the compact core is to win back.

31. **A weaker footer does not shorten the regeneration crowbar.** G
    halves the footer: the tt power reads 247.6 uW against 247.3 uW, and
    the latches' current through PH2D 72.7 uA against 71.8 uA (run S).
    Cause: the footer is not what limits the current at the trip point,
    so the crowbar ends when the swing does. The footer stays at 1 um.

32. **An operating point can leave the output latch metastable.** The
    noise bench's `op` printed 93 to 107 uA for one latch at ff, -40 C on
    two of the candidates of note 30 and 55 uA on others, with Q and QB
    together near mid-rail (R32). A nodeset did not hold it. Fix: the
    latch's current in equalization is the mean supply current of the
    last 5 ns of a 30 ns transient that starts with Q high and QB low,
    and it reads 1e6 when Q and QB end less than half the supply apart.

36. **The kit scales a small standard NMOS's threshold mismatch about
    four times.** SE at 0.42 um with a standard-threshold dummy read
    1.36 mV of offset not following d at ff, against 1.17 mV before, and
    C_A spread from 15 to 36 fF over the samples (offset bench, 50
    samples, schematic, run Q2 below). Cause: the kit multiplies
    nfet_01v8's threshold mismatch by a size factor of
    (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999), 4.15 at
    0.42/0.15, so that dummy's sigma is 55 mV and not the 13 mV of
    3.36 mV·um over sqrt(W·L). The factor is 2.36 for the 1/0.15 footer and
    2.08 for the bias leg; the low-threshold NMOS and both PMOS are not
    scaled. It also explains the standard dummy of note 10. The standard
    dummy's channel formed after PH1's 50% fall as well, inside the
    calibration window, which scattered C_A and with it each sample's
    scale. Fix: a low-threshold dummy, turned round (note 38), and a
    low-threshold footer.

37. **A slower PH1 fall left SE's charge where it was.** The PH1 driver's
    NMOS at 0.42/0.15, or PH1 and PH1B slowed together, left SE's share of
    the offset at ff at 0.37 to 0.63 mV per 10 mV of its threshold,
    against 0.37 mV (sensitivity scratch runs, schematic: one gate
    shifted 10 mV at a time through a series source, no mismatch). Cause:
    at ff SE's channel exists only over the top 0.45 V of PH1, where the
    loop through SE settles in about 130 ps, and a later turn-off catches
    A while it still recovers from the dummy's charge. Fix: none; the
    generator keeps its drivers.

38. **Switch charge from 25 to 15 aC at ff.** The latch of run I read, on
    its schematic at ff, 1.58 mV of offset, a slope on d of 0.19 and
    1.17 mV not following d at a C_A of 21.6 fF: 25.2 aC of charge
    mismatch against the 14 aC budget (R41). Recorded attempts (offset
    bench, 50 samples, schematic, `make offset-summary` on each run):

    | attempt | change | corner | sigma of d (mV) | offset (mV) | slope | not following d (mV) | C_A (fF) | charge (aC) |
    |---|---|---|---|---|---|---|---|---|
    | Q0 | latch of run I | ff | 5.62 | 1.58 | 0.191 | 1.17 | 21.6 | 25.2 |
    | Q2 | SE 0.42 um, standard dummy, SX PMOS 0.42 um on PH2DB | ff | 5.91 | 1.79 | 0.201 | 1.36 | 21.7 | 29.6 |
    | Q4 | Q2 with the dummy turned round (gate on A, both ends on PH1B) | ff | 5.91 | 1.56 | 0.160 | 1.25 | 20.4 | 25.6 |
    | Q7 | SE 0.42 um, low-threshold dummy turned round, SX PMOS 0.84 um on PH2DB, low-threshold footer | ff / tt / ss | 6.04 / 6.31 / 6.51 | 1.05 / 0.88 / 0.81 | 0.126 / 0.098 / 0.090 | 0.73 / 0.64 / 0.56 | 20.6 / 20.2 / 16.1 | 14.9 / 12.9 / 9.1 |

    SE at minimum width halves its channel charge; R_SE at ss rises to
    about 98 kohm, and the inverters still settle A - DL to 0.18 mV there
    (eqres 26.7 uV at ss). The turned-round dummy's channel empties while
    PH1B is still low, ahead of PH1's 50% fall where the benches land their
    step. The SX PMOS, which only restores the high level, closes with the
    footer on PH2DB, so its channel charge lands on a pair that has
    already grown. What is left at ff, per side (sensitivity runs weighted
    by each device's threshold sigma): SE 0.33 mV, dummy 0.30 mV, footer
    0.10 mV, the inverters' N/P ratio 0.13 mV, SX NMOS 0.10 mV. SE and its
    dummy are at minimum size, so the budget is missed at ff by about
    1 aC. Q7 keeps eq_residual at 26.7 uV at ss and the noise at 0.700 /
    0.719 / 0.694 mV at tt / ss / ff, -40 C, and reads 4.10 ns at ss
    (schematic).

39. **Sizes at the same gain (R42, R43).** Candidates at the inverter
    length of A (0.9 um), run on their schematics (run T below). tres is
    at ss, 1.5 V, -40 C; I_eq, VM and R_SE come from the noise bench at ss
    and -40 C, I_eq at tt from the pattern bench at tt where its power is
    given and otherwise from a scratch DC run of one half held in
    equalization at 27 C; noise is at -40 C; slope, the part not following
    d and the offset sigma are of 50 samples at ff; power is the pattern
    bench's at tt, 1 mV. The drawn rows are the compact core of note 41,
    extracted.

    | candidate | change against A | I_eq ss / tt (uA) | VM ss (V) | R_SE ss (kohm) | tres ss (ns) | noise tt / ss / ff (mV) | slope ff | not following d ff (mV) | offset ff (mV) | eqres ss (uV) | power tt (uW) | source |
    |---|---|---|---|---|---|---|---|---|---|---|---|---|
    | A | latch of run I: N 1.2/0.9, P 2.4/0.9, ML 0.42/0.6, SX 0.84 | 5.43 / 30.47 | 0.689 | 37.6 | 4.36 | 0.686 / 0.744 / 0.679 | 0.191 | 1.17 | 1.58 | 25.0 | 187.1 | schematic |
    | B1 | N 1.8, P 1.8 | 5.72 / 30.27 | 0.662 | 20.5 | 4.44 | 0.711 / 0.759 / 0.706 | not run | not run | not run | not run | not run | schematic |
    | B3 | SX PMOS 0.42 | 5.43 / 30.19 | 0.689 | 37.6 | 4.52 | 0.690 / 0.750 / 0.683 | not run | not run | not run | not run | not run | schematic |
    | B10 | N 1.5, SX NMOS 1.26 | 6.02 / 32.88 | 0.680 | 30.1 | 4.18 | 0.669 / 0.723 / 0.663 | 0.201 | 1.17 | 1.60 | 30.8 | 198.9 | schematic |
    | B11 | N 1.5, ML 0.42/0.3, lvt PMOS header 0.84/0.35 | 5.60 / 29.99 | 0.663 | 21.1 | 5.00 | 0.814 / 0.831 / 0.814 | not run | not run | not run | not run | not run | schematic |
    | B14 | N 1.8, ML 0.42/0.45, SX NMOS 1.26 | 6.73 / 36.89 | 0.669 | 23.8 | 4.18 | 0.665 / 0.713 / 0.660 | not run | not run | not run | not run | not run | schematic |
    | C4 | N 1.8, ML 0.42/1.3, SX NMOS 1.26 | 5.69 / 26.71 | 0.685 | 34.0 | 4.35 | 0.642 / 0.694 / 0.638 | not run | not run | not run | not run | not run | schematic |
    | B17 | B10 and a 0.84 um pull-up on each gate node | 6.02 / 32.59 | 0.680 | 30.1 | 4.02 | 0.661 / 0.713 / 0.656 | 0.202 | 1.17 | 1.60 | 30.4 | not run | schematic |
    | B20 | N 1.5, SX NMOS 1.26, SX PMOS 0.42, pull-up 0.84 | 6.02 / 32.90 | 0.680 | 30.1 | 4.03 | 0.665 / 0.717 / 0.659 | 0.193 | 1.15 | 1.56 | 30.5 | 198.9 | schematic |
    | B21 | SX NMOS 1.26, SX PMOS 0.42, pull-up 0.84 | 5.43 / 30.49 | 0.689 | 37.6 | 4.14 | 0.676 / 0.730 / 0.670 | 0.196 | 1.16 | 1.59 | 25.0 | 188.3 | schematic |
    | Q7 | switch charge of note 38 | not run | not run | not run | 4.10 | 0.700 / 0.719 / 0.694 | 0.126 | 0.73 | 1.05 | 26.7 | not run | schematic |
    | J | B20 with Q7's switches (SE 0.42, SX PMOS 0.42 on PH2DB) | 6.02 / 32.79 | 0.680 | 98.3 | 3.86 | 0.675 / 0.687 / 0.669 | 0.142 | 0.76 | 1.12 | 32.8 | 197.2 | schematic |
    | A drawn | A in the compact core | not run | not run | not run | 5.46 | 0.630 / 0.651 / 0.630 | 0.142 | 0.90 | 1.20 | 39.3 | 232.2 | extracted |
| J drawn | J with SE 0.63 | not run | not run | not run | 5.14 | not run | 0.170 | 0.76 | 1.22 | 53.0 | 259.3 | extracted |
    | J2 drawn | J with N 1.2, SE 0.84, ML 0.42/0.75 | 5.77 / 30.38 | 0.700 | 48.9 | 5.39 | 0.614 / 0.636 / 0.611 | 0.162 | 0.98 | 1.31 | 33.5 | 243.8 | extracted |

    At L = 0.9 um the inverters give about 5.1 uS of gm per fF of their
    gate at ss in every sizing, and no bias leg or PMOS header moved the
    tt-to-ss current ratio from 5.3 to 5.8 (84 leg and header sizings,
    scratch DC runs), so speed at ss does not come from the leg. What
    helped was in the loop and the swing. B11's header sits in series with
    the PMOS that pulls the winning node up, and its last swing (30 mV to
    90%) takes 2.76 ns against A's 2.08. B1's smaller PMOS lowers the trip
    point but slows that swing to 2.23 ns. More current past N 1.5 buys
    nothing (B14), and a long leg with wider inverters loses the noise at
    ff (C4, 0.638 mV). The SX PMOS at minimum alone lowers the slope but
    slows the swing (B3). A waveform of A at ss shows why: from 40 to
    116 mV of A-B the SX NMOS that feeds the rising node carries only 0.6
    to 0.75 uA, near its threshold with its source at VM, and the SX
    PMOS conducts only once DR is above about 1.0 V. Fix: a 0.84 um PMOS
    from each gate node to VDD, gated by the other half's set or reset
    inverter once that half's detector has tripped, and the SX NMOS at
    1.26 um (B17, B20). A 0.42 um pull-up gave 4.08 ns and a 1.26 um one
    4.03 ns.

    No candidate read a slope of 0.12 or less at ff on the 50 samples,
    A included (0.191), so none met the condition to be drawn on its own.
    The fixed draws lean one way: a noise-free sensitivity estimate (10 mV
    on the NMOS, PMOS and leg gates in turn, weighted by their threshold
    sigmas) gives A 0.121, B20 0.114 and B21 0.112, 0.07 under their
    50-sample slopes, and the draws are paired across these netlists (d
    correlates 0.998 sample by sample between A and B10). The footer's
    step also weighs the two devices differently: with it held off the
    NMOS and PMOS shares of their d are both 0.14, with it 0.195 and 0.107.
    J, B20 with Q7's switches, reads 0.142 / 0.108 / 0.094 at ff / tt /
    ss and 1.12 / 0.91 / 0.75 mV of offset (13.8 / 8.6 / 16.5 aC at tt /
    ss / ff, schematic, run T), the lowest tres at ss (3.86 ns) and noise
    of 0.669 mV or more, so J is the one drawn. Its tt cost against A is
    10.1 uW on the schematic (197.2 against 187.1 uW, pattern bench at
    tt), 2.3 uA a latch more in equalization, as the budget of 4.0 uW per
    uA gives. Drawn, J missed the power row, and the latch that is drawn
    is J2 (note 43). In the drawn rows A's noise at tt and ss, its
    equalize residual and its power are of the first compact cut, before
    the wiring cuts of note 41; the last row is run J.

43. **Latch J drawn: over the power row, and SE too narrow for the drawn
    loop.** Drawn by the compact script (run J0 below), J with SE at
    0.42 um read 1.07 mV of offset at ff (slope 0.174, 0.58 mV not
    following d, 13.4 aC, 50 samples) and 5.11 ns at ss, but 80 uV of
    equalize residual at ss against the locked 60 uV, where its schematic
    reads 33 uV. A scratch rerun of its extracted deck with groups of
    wiring capacitors removed read 30.7 uV with none, 36.0 uV without
    the wiring on A and B, and 5.11 ns against 3.97 ns for tres: the
    drawn loop's capacitance, not the drawing's balance, sets both. SE
    at 0.63 um took the residual to 53 uV, with 1.03 / 0.88 / 1.22 mV
    of offset at tt / ss / ff and 5.14 ns. The pattern bench then read
    259.3 uW at tt against 250 uW: the latches 199.4 uW (34.4 uA a latch
    in equalization against 30.6 uA in run I), the generator 50.7 uW,
    because the set and reset lines that now cross the axis to the
    pull-ups carry 15.4 fF each, PH2D 14.4 fF and PH2B's through line
    6.1 fF a latch. Tried (pattern at tt and eqres at ss, extracted,
    scratch runs): the bias leg at L = 0.7 and 0.8 um with N 1.5, 255.1
    and 251.3 uW and 62 and 61 uV; N 1.5, SE 0.84 um and ML 0.8 um,
    251.9 uW and 57.9 uV; N 1.2, SE 0.84 um and ML 0.6 um, 249.1 uW and
    38.2 uV. Fix: J2, that is J with the inverter NMOS back at 1.2 um,
    SE at 0.84 um and the bias leg at L = 0.75 um. The leg at 0.8 um read
    242.2 uW and 32.7 uV, but put the tied gate's contact 0.18 um from a
    rail stub's, which Magic and KLayout flag, so the drawn leg is 0.75 um
    long. Drawn, J and J2 take 638.8 and 635.6 um2 against A's 502.4 um2,
    because the turned-round dummy needs a strip of its own, SN and RN
    cross the axis to the pull-ups, and PH2B passes through as a labelled
    line. J2 gives back the speed that N 1.5 bought: 5.39 ns at ss (PH2 to
    PH2D 0.90 ns, to 30 mV 1.74 ns, to 90% 2.75 ns), 243.8 uW at tt, 33.5 uV
    of equalize residual at ss and 1.14 / 0.90 / 1.31 mV of offset at tt /
    ss / ff, with 19.4 / 11.9 / 22.3 aC of charge mismatch. Noise at -40 C
    is 0.614 / 0.636 / 0.611 mV at tt / ss / ff, under the 0.62 mV budget at
    tt and ff (run J).

57. **Offset at ff 1.35 mV once every block was drawn; SE back to 0.63 um.**
    Run L, with the generator and flip-flop drawn, read 1.348 mV at ff
    for J2 (1.31 mV in run J). Attempt O1 took SE to 0.63 um on J2 as it
    stands (inverter NMOS 1.2 um, bias leg 0.75 um), where latch J with
    its 1.5 um NMOS had read 53 uV of equalize residual: 0.891 / 0.796 /
    1.123 mV at tt / ss / ff, 34.6 uV of equalize residual at ss, noise
    0.617 mV or more at -40 C, 5.34 ns at ss and 249.4 uW at tt (run O1,
    extracted, offset at each corner, eqres, noise, tres, pattern at tt).
    On the way the offset bench's ff sample 15 (d 15.4 mV, flip point
    3.17 mV) printed 1e6 mV: Q's flip point lay about 0.3 mV past the
    pair's, so every secant zero fell short, the six secant steps ended
    at 3.14 mV with the bracket's other end still on the 10 mV bound, and
    bisection from there ran out of runs. Fix: once the secant steps are
    spent, a bracket still on the bound steps on from its crossed end by
    a doubling reach (benches/latch_flip.inc); the sample closes in 11
    runs. SE at 0.63 um is the design; offset_sigma leaves the pending
    list.

58. **tres_slow on the drawn core: three more attempts (R26, R42).** On
    the latch of note 57 (5.34 ns at ss), tres bench at ss, extracted:
    T1, PH2D 0.19 ns earlier (H2's PMOS in the generator at 1 um), 5.31 ns;
    T2, the footers at 2 um, 5.28 ns; T3, the bias leg at 0.5 um, 5.27 ns
    with 258.6 uW at tt against 250 uW. Cause: the pair's own loop sets
    the time, C_A of about 20 fF on inverters 0.9 um long, which the
    compensation's gain needs (note 39), and neither the footer's moment
    nor its strength reaches it. None is kept; tres_slow stays in
    signoff/pending with 5.11 ns (latch J, note 43) as its best figure.

59. **The flip point moved with the last decision at ss.** Once eqres took
    the equalize residual as half the shift of the nominal latch's flip
    point with its last decision (in A-B where the steps land, as every
    imbalance of the benches is), the latch read 186.4 uV at ss, 1.5 V,
    -40 C against 60 uV, leaning toward repeating, where A-B 0.5 ns before
    PH1 falls, the bench's earlier figure, read 34.6 uV (run V0). At 1.95 V,
    and at tt and ff, it read 2 uV or less. Cause: the middle node of each
    detector's PMOS stack (ALX, BLX). While A is high in evaluation the
    A-gated PMOS is off and the node discharges through the PH2DB PMOS into
    ALOW. In equalization it recharges through the A-gated PMOS, which sits
    near its threshold at ss with A at 0.70 V: after a 1 ALX climbed from
    1.11 V to 1.38 V between 6 and 10 ns into the cycle, after a 0 it stayed
    at 1.50 V. The moving drain pulled A through that device's gate, so the
    self-biased loop held about 2 nA through SE (A-DL 141 uV after a 1,
    under 1 uV after a 0, 10 ns into the cycle) and the drains, free once SE
    opens, carried the difference on into evaluation. With ALX and BLX held
    at VDD in a scratch copy of the extracted netlist, the half difference
    of A-B at PH2's rise fell from 147 to 1.4 uV (scratch transients, run
    X0), so SE's 77 kohm was not the cause. Fix: each detector's pull-up is
    one PMOS whose source is PH2D, which gives it no supply in equalization,
    in place of the stack with its second PMOS on PH2DB, so no node beside A
    floats. At the same size the DC trip point is within 5 mV of the stack's
    at every corner and end (scratch DC runs). Run V1: residual 0.03 uV at
    ss, 1.5 V, -40 C and 21.0 uV at worst over every corner and end (ss,
    1.5 V, 105 C, where A-B at the end of equalization reads 27 uV, as
    before the fix); tres at ss 5.15 ns against 5.34 ns; 245.9 uW at tt
    against 249.38 uW, the latches' share falling from 183.2 to 173.5 uW and
    the generator's rising from 56.5 to 63.0 uW, since PH2D now charges ALOW
    and BLOW; A-B when the output latch is set 705 mV or more; the cell
    619.6 um2 against 635.6 um2. PH2D, which now also charges and discharges
    the detectors' outputs, rises 0.920 ns after PH2 at ss, 1.5 V, -40 C
    (0.899 ns before) and falls 0.020 ns ahead of PH2 at worst (0.042 ns
    before), within their rows. The memory r of the model's latches is
    0.11 mV at most and 0.04 mV or less in all but one, and the health
    tests' defaults follow the new worst group (note 60).

60. **The new drawing drew new mismatch, and offset_within_noise missed at
    ff.** Run V1 read offset sigmas of 1.021 / 1.010 / 1.186 mV at tt / ss /
    ff against 0.891 / 0.796 / 1.123 mV in run W, and offset_within_noise
    1.150 at ff sample 2 against 1. Cause: Magic numbers the extracted
    devices by their place, so any change to the drawing reorders the
    netlist, and the kit's mismatch draws go to other devices. The sigma of
    d over the same 50 seeds rose from between 4.77 and 5.13 mV to between
    5.54 and 6.23 mV, and ff sample 2 holds a group of four latches that all
    lean one way (flip points -0.76 to -4.38 mV, d of one -16.9 mV). On one
    draw the detector costs nothing: the 50 ff offset decks of run V1 with
    the old stack edited back in place (its second PMOS appended after every
    other device, so that each keeps its draw) read 1.180 mV against
    1.186 mV, 0.039 mV rms apart sample by sample (run V2). The model at ff
    on three more seeds reads 0.71 to 0.88 (run V1S), and the expected ratio
    at ff, the offset sigma over twice the model's noise at 105 C
    (0.792 mV), is 0.75, so a group of 12 latches passes 1 about one time in
    twenty. Attempts on the ff offset, each on run V1's draw in the same way
    (50 samples, run V2): SE at 0.42 um 1.195 mV (slope 0.188, 0.587 mV not
    following d), the compensation capacitors at L = 0.6 um 1.170 mV (C_A up
    1.3 fF, noise down about 3%), the footers at 0.5 um 1.183 mV, against
    1.186 mV (slope 0.176, 0.677 mV). None moves it by more than 1.5%, where
    ff sample 2 needs 13%, because the slope on d, which the drain
    capacitance and the inverters' gain set (note 39), is most of the offset
    at ff. None is kept; offset_within_noise stands in signoff/pending with
    1.150, and the health tests' defaults come from this draw's worst group
    (ff sample 2 group 1, H 0.362): repetition cutoff 57 and proportion
    cutoff 859 in place of 42 and 795.

## Model (model/hual_model.py)

24. **The model's runs did not fit the CI budget.** With five groups of
    four latches (20 latches) and nine bisection steps, a model run took
    8.5 minutes on a loaded machine, and the planted fault's reruns of
    xor_bias_median, which signoff takes one corner at a time, took 26
    minutes: 44 minutes for the whole run (run E). Cause: the deck cost and
    the fault's reruns both scale with the groups. Fix: three groups
    (12 latches), eight bisection steps (78 uV brackets), and the model's
    bench ahead of the others. The median of three groups is a coarser
    figure: at the design's offset-to-noise ratio of about 2.1, a Monte
    Carlo of the model's own equations (4000 trials) puts one run's median
    over 0.3 by draw alone in about 5% of runs, against 0.1% for twelve
    groups. The fixed seeds make the two samples a corner the same in
    every run.

28. **The pair's flip point was searched after an unforced decision (R30,
    note 27).** Cycle 5 of the group deck bisected the sign of A-B after
    whatever cycle 4 had decided, so the 0.2 mV trial of each direction
    started from a flip point that was not that direction's, off by up to
    the pair's own memory. Fix: the pair is read on the trials that
    already follow a forced 1 (cycle 2) and a forced 0 (cycle 4), as in
    `latch_flip.inc`, and searched there: yp after a 1, ym after a 0.
    The rising tres trial (after a forced 0) goes to ym + 0.2 mV and the
    falling one (after a forced 1) to yp - 0.2 mV; the main figure's
    offset is the mean of yp and ym. The prediction is untouched. Cycle 5
    is gone, so a run simulates 102 ns, not 122. The first eight runs
    bisect Q's brackets exactly as before (bias_median, hmin_post and the
    memory are unchanged to the last digit), and every trial that falls
    inside a pair bracket halves that too. Where Q's and the pair's flip
    points part, more runs bisect what is left of the pair's brackets,
    three at ss. These runs keep their trials within Q's two flip points
    plus or minus 0.25 mV, widening that window where a bracket has left
    it, and stay on Q's 78 uV grid. A first cut bisected whichever
    bracket was wider, and needed 15 and 12 runs at ss: two flip points
    0.1 mV apart on either side of 0 part on the first trial. The search
    stops at 16 runs, and a pair bracket still wider than 78 uV then flags
    its latch (1e6 mV). Scratch runs, `signoff sim signoff/hual.toml model`,
    two samples a corner: 8 runs at tt and ff, 11 at ss. tres_error_pct
    reads 1.4 / 3.0%, 10.8 / 14.0%, 5.7 / 3.4% at tt, ss, ff, against
    22.9 / 16.6% at ss before, and every latch of both ss samples now
    makes both of its decisions the way of the imbalance (9 and 6 of 12
    before). The pair's median memory at ss is 0.078 mV, against 0.20 and
    0.23 mV for Q's. The group deck simulates 988 ns at tt and ff and
    1294 ns at ss, against 1168 ns before; run side by side with the old
    deck on the same sample, it takes -9% at tt, -13% at ff and +12% at
    ss (305 s against 334 s, 291 s against 333 s, 462 s against 413 s,
    loaded machine), -2% over the three.

35. **The model stopped on planted fault 2 at ss.** In run I two of the
    fault's six model runs ended with "the post-processor's state
    distribution did not settle", so xor_bias_median gave no value there
    and the fault was not caught. Cause: with the dummy drawn on one side
    only, every flip point of the middle group sat 4.5 to 5.5 sigma off,
    the blocks that give bits were 1e-5 of all, and the fixed-point
    iteration of the post-processor's states did not converge in its
    10000 steps. Fix: the stationary law comes from the lazy chain's
    matrix (stay with probability 1/2, which keeps the law and removes any
    period), squared until it stops changing, with each row summed back to
    1 after every squaring because the rounding otherwise doubles each
    time. On run I's own groups the figures are unchanged to six digits,
    the fault's group now reads a bias of 0.49999, and the latches of that
    group are a test case.

44. **A model run took eight minutes, and its fault six of them (R38).** In
    run J a model run took 275 to 524 s: the group deck's twelve latches cost
    about 20 s per 102 ns run, and the bisection took 8 runs for Q and up to
    8 more for the pair. Fix: the pair's bracket and then Q's close by the
    offset bench's secant steps on the growth of A-B (`latch_flip.inc`),
    0.45 of the 78 uV width past each zero, so a run needs 5 or 6 search
    runs at tt and 7 at ss (run M). A first cut put each group in a deck of
    its own, a third of the cost, but every deck drew the same mismatch:
    each restarts the seed that signoff sets, so the three groups were
    copies of one. The groups are back in one deck. The trials now stay
    0.45 of the width from the pair's flip point, where Q decides in time,
    so Q's flip points at ss equal the pair's on run M's two samples
    (memory median 0.11 and 0.12 mV for both); bias_median and hmin_post
    read 0.012 / 0.051 and 0.950 / 0.960 at ss against run J's 0.047 /
    0.015 and 0.952 / 0.958. The XOR bias of four latches is a product of
    their biases, so it moves with each flip point's place within its
    bracket.

50. **A flip point 2.6 mV out ran the search out of runs.** In the first
    whole run on the drawn blocks (run K0), ff sample 26 of the offset bench
    (d -14.4 mV, flip point -2.64 mV) used all 16 runs and printed 1e6 mV,
    so offset_sigma read 141421 mV at ff. Cause: far from the flip point
    the latest reading under 100 mV comes where A-B already bends over, so
    each secant zero fell about 0.1 mV short of the flip point, every step
    landed on the same side, and after six of them the bisection from
    -10 mV had too few runs left. Fix: a secant step that lands short sends
    the next one twice as far past its zero (benches/latch_flip.inc and
    the model alike); the sample closes in 9 runs at -2.645 mV. The model's
    planted fault 2 spent 14 runs on latches whose flip points lie past the
    bound, so two first trials on one side with no small reading, or a
    zero past the bound, are now tried at the bound, where such a bracket
    closes at once (3 runs in the stand-in test).

56. **Planted fault 2 still took 22 minutes and put CI over 30.** In run L
    the fault's model runs, which signoff runs one at a time, took 154 to
    240 s each, and each spent 15 of its 16 search runs with all 12 latches
    still wide. Cause: with the dummy in one half only, every latch's A-B
    moves against the calibration step (k of -0.017 to -0.022 V per mV,
    against 0.038 to 0.049 on healthy latches), so the trials, scaled by
    1/k, run the wrong way and no bracket closes; the bound trial of note
    50 never comes into play. Fix: a latch whose k is not positive has no
    flip point to search, and its brackets start closed on the bound; the
    fault's model run at tt takes 43 s with one search run, still reading a
    bias of 0.5, and the healthy runs give the same figures to the digit
    (tt, both samples, against run L).

## Phase generator (hual_ngen)

13. **The gap fell under 0.3 ns in the core at ff, 1.95 V, -40 C.** The
    pattern bench read 0.293 ns there (run B), while blk_ngen, at the ff
    corner alone and on lumped loads of 10 to 25 fF, read 0.370 ns. Cause:
    the block bench did not carry the core's loads, no generator row ran at
    the supply and temperature ends, and the gap is shortest when cold
    because the low-threshold feedback stages slow down when hot. Fix:
    blk_ngen carries the four latches (extracted), the XOR tree, the
    flip-flop and the core's wire loads, and every generator row runs at both
    supply and temperature ends and at 45% and 55% input duty. On these loads
    the phase edges are slower, and the feedback senses them later, so the
    gap is 0.351 ns at ff, 1.95 V, -40 C and 0.889 ns at ss, 1.5 V, 105 C
    with the feedback stages unchanged. Longer feedback stages (L = 0.5 and
    0.55 um) took the slow end to 0.968 ns and were dropped. The gap costs
    phase width, so at 45% duty PH1 is 8.12 ns at ss, 1.5 V, 105 C
    (`signoff sim signoff/hual.toml blk_ngen`, schematic generator).

14. **The phase drivers were sized for a third of the real load.** The core
    carried 2 fF for 60 um of metal 2 on each phase line, where the kit's
    extraction rules give 0.078 fF/um to the substrate for a 0.14 um line and
    0.17 fF/um more to neighbours 0.28 um away on both sides. The drawn latch
    now carries its own stretch of every phase line (7.5 fF on PH1 and 13 fF
    on PH2D per latch, extracted, tt), so the core adds only the routing
    outside the row at 0.25 fF/um. With the old drivers PH1 rose in 426 ps
    (10 to 90%) at ss, 1.5 V, -40 C on 15 fF lines (scratch run of
    blk_ngen). Fix: the phase drivers and their predrivers are about twice
    as wide and the PH2D gate 1.55 times. PH1 rises in 357 ps and PH2D in
    487 ps there on the extracted latches, and the generator draws 51.5 uW
    at tt (blk_ngen, schematic generator).

15. **PH2D rose 1.5 ns after PH2 at ss (R17, R23).** With the core's loads
    the delay was 1.73 ns at ss, 1.5 V, -40 C (scratch run of blk_ngen).
    Cause: the two low-threshold delay stages were 1.6 um long, sized for
    four regeneration time constants of the first latch. Fix: L = 0.8 um.
    The delay is now 0.853 ns there, 0.890 ns at ss, 1.5 V, 105 C and
    0.328 ns at ff, 1.95 V, -40 C, the shortest, and PH2D still falls
    50 ps or more ahead of PH2 (`signoff sim signoff/hual.toml blk_ngen`,
    schematic generator).

34. **The generator drew twice its lines' C V^2 f (R26).** 52.6 uW at tt
    against about 26 uW of C V^2 f on its 161 fF of phase lines (run P0).
    A split by stage (a zero-volt source in each stage's supplies, scratch
    run of blk_ngen at tt) gave the PH2D path 15.2 uW (its NOR with a
    6.2 um PMOS stack, and a delay chain that put 10 um of gate on n2), the
    two NANDs 7.5 uW, the PH1 and PH2 drivers with their predrivers 11.9
    and 11.6 uW, the feedback stages 4.7 uW and the clock input 1.6 uW,
    with 1.9 uW of crowbar in all. With ideal sources of the same edges in
    its place the phase lines take 32.1 uW, because each swings against
    its complement and the latch nodes (about 198 fF in effect), so the
    drivers were near their floor and slow edges were not the cause. Fix:
    PH2D is AND(ckb, g2b), a small NAND and one inverter, which rises once
    the feedback has seen PH2 high and falls two stages after ckb, as PH2
    does; on every other stage only the device of the timed edge keeps its
    size (the gap's delay sits in the low-threshold NMOS of H1 and H2),
    and nand2 is nand1's size. The generator then draws 45.0 uW and the
    core 239.6 uW at tt (run P1). Every generator row holds at both duties
    and every supply and temperature end, PH1 and PH1B cross within 26 ps,
    no phase edge is more than 7.5% slower at the latches, and tres at ss
    reads 6.69 ns (run I). The shortest gap falls from 0.357 to 0.331 ns
    at ff, 1.95 V, -40 C. The 235 uW aim is missed by 4.6 uW: the drivers
    are at their lines' floor, and the latches' share is bound by the
    noise row (note 30).

42. **The compact latch shortened the gap at ff.** The compact core puts
    about 2 fF less wiring on PH1 and PH1B in each latch, and SE is half
    as wide, so the phase edges are faster and the feedback senses them
    sooner: the shortest gap at ff, 1.95 V, -40 C fell from 0.331 ns
    (run I) to 0.307 ns with latch A drawn compact, and to 0.28 ns with
    any latch on its schematic (blk_ngen, scratch runs), against 0.3 ns.
    Fix: the low-threshold delay PMOS of the feedback stages longer, K1
    at L = 0.6 um (from 0.45) and K2 at 0.65 um (from 0.5). With latch A
    drawn compact the gaps are 0.333 ns or more at ff and 0.893 ns or
    less at ss, 1.5 V, 105 C, PH1 and PH2 8.10 ns or more, and PH2D comes
    0.89 ns after PH2 at ss, 1.5 V, -40 C, against 0.85 ns before
    (`signoff sim signoff/hual.toml blk_ngen --corner ff` and `--corner
    ss`, scratch runs).

47. **The drawn generator missed its rows at ss and the power row (R29).**
    The first drawing gave gaps up to 1.29 ns, phases of 7.69 ns and PH2
    to PH2D 1.22 ns at ss, because its feedback nets carried about 3 fF of
    wiring against the 0.2 to 0.5 fF estimated, and the core read 250.26 uW
    at tt with 57.6 uW in the generator. Fix: shorter feedback devices
    (XMN_H1 L 0.76 um, XMP_K1 0.35 um, XMP_H2 0.35 um, the shortest that
    the low-threshold PMOS has a model for, XMN_H2 0.36 um, XMP_K2 0.36 um)
    and a wider G2 NMOS (0.6 um), tracks kept off their neighbours, and the
    small NMOS devices beside their gate contacts, which took about 10 fF
    off the signal nets. Moving them up first failed li.3 and lvtn.2 at the
    gate jumpers, and they now top out at 2.62 um. Drawn, the generator
    reads gaps of 0.329 to 0.858 ns, phases of 8.10 ns or more and PH2D
    0.899 ns after PH2 at ss, 1.5 V, -40 C (run N, extracted).

## Flip-flop (hual_dff)

48. **The drawn flip-flop took the core over the power row.** Drawn in the
    XOR tree's column style, its local clock nets carried 4.0 fF (CKB) and
    3.1 fF (CKP) of wiring against 0.5 fF estimated, because both clock
    tracks ran nearly the whole cell, and the core read 251.07 uW at tt
    against 250 uW (flip-flop 3.91 uW against 2.16 uW as a schematic, run
    N). Fix: one local clock inverter, CKB at 0.42/0.42 um, the devices
    that took CKP now on CK itself, and the columns on each clock side by
    side with the CKB inverter between them, so the clock tracks are short.
    With one inverter the master's pass PMOS switches on the CK edge
    itself and setup read 0.549 ns at ss, 1.5 V, -40 C, so that PMOS is
    0.84 um and I1's PMOS 0.42 um: setup 0.431 ns and hold 0.114 ns there,
    and the core reads 249.97 uW (flip-flop 2.19 uW, generator 56.76 uW,
    whose PH2B line now carries the CK gates). A 0.63 um I1 NMOS merged
    with its neighbours' diffusion under the gate contacts and had no
    model bin, so it stays at 0.42 um. The generator's drivers at 0.85 of
    their width would save 1.2 uW more but slow the phase edges by about
    13%, with ngen_ph1_width at 8.10 ns against 8 ns, and were not taken.

49. **RAW left the flow's input window at ss.** With the generator and
    flip-flop drawn, CLK to RAW reads 1.25 to 1.69 ns at ss, 1.5 V, -40 C
    and 2 mV (1.51 to 1.63 ns with the first flip-flop drawing), against
    the 1.22 ns upper end of the window that the flow's constraints gave
    RAW. Fix: the window's upper end is 1.75 ns, and the flow reruns on it.

## Health tests (hual_health)

51. **The health tests missed setup at the slow corner by 2.7 ns.** The
    first flow on hual_logic read -2.71 ns of setup slack at ss, 1.44 V,
    -40 C, from the post-processor's falling-edge sample through the
    proportion count's increment and compare into apt_failures. Cause: the
    sample has half a cycle, and every compare was made on the count that
    the sample had just moved. Fix: each compare is made on the registers
    alone (the count, the count plus one, the first sample of a window),
    and the sample only selects among the results; the bench's figures are
    unchanged to the count, and the slack is 1.10 ns (run K1).

52. **The flow on hual_vn4w alone lost its constraints.** The new hold
    input of hual_vn4w had no input delay, so check_setup stopped the flow.
    Fix: the flow takes hual_logic, in which hold is internal, and the
    health tests' settings are timed as outputs of registers on clk.

53. **The repetition rate stopped on a stuck source's period.** The first
    derivation of the long-run repeat rate compared one step's failure rate
    with the last, and a stuck source's chain repeats with the cutoff's
    period, so it stopped at once (0.0 and 0.336 where one over the cutoff
    is right) and gave 585.9 against the exact 587.08 at a cutoff of 9.
    Fix: the chain is lazy (stays put with probability 1/2, which keeps the
    long-run law and removes the period) and iterated until the whole
    distribution stops changing.

54. **A repetition failure on a window's last sample spoiled the next
    window.** Start-up then came one window late. Fix: the window ends
    first and the next starts clean; a start-up retry test after a stuck
    burst and its row (2048 samples) cover it.

55. **The health tests' defaults came from an older model run.** The
    defaults 34 and 739 were derived from the worst group of a model run
    with the generator and flip-flop still schematics (H 0.618); on the
    model bench of the drawn core the worst group, ss_sample_1 group 1, has
    P(1) 0.660 and a memory of 0.14 to 0.21 mV on each latch, H 0.537
    (run L0). Cause: the worst group was typed into the cutoff script
    once and not read again when the blocks were drawn. Fix: the script's
    group is the one that `scripts/health_cutoffs.py --runs` finds in
    run L0, and the defaults are 39 and 776, in the logic's comment and the
    reset test alike (a unit test checks both against the script). With SE
    at 0.63 um (note 57) the same reading of run O1 finds ss_sample_2
    group 0, P(1) 0.316 with 0.09 to 0.21 mV of memory, H 0.496, and the
    defaults are 42 and 795.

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

45. **The block benches ran a minute a run (R38).** In run J blk_xor4
    took about 120 s a run for a four-input tree, blk_dff 68 s and a
    pattern run up to 306 s. Causes: `reset` drops ngspice's save list, so
    the pattern's second and third runs, every flip-flop trial and the
    latch benches' trials kept every node of the core; `tran 10p 662n`
    without a ceiling held blk_xor4 to 10 ps steps, about 66,000 on a
    mostly quiet circuit; the flip-flop's setup and hold searches bisected
    ten trials from -1 to 2 ns each. Fix: each run names its vectors after
    every reset; blk_xor4 and blk_dff run with `trtol=1` under a 200 ps
    ceiling (20 ps in the flip-flop's trials), and blk_xor4's overlap comes
    from the output crossings that it already times, because an integrated
    0/1 vector moved about 10 ps with the step; the flip-flop's searches
    step out from 0 by doubling and bisect to the same 2.93 ps bracket, in
    6 to 8 trials. Runs R (`signoff sim signoff/hual.toml BENCH --corner C
    -j 2` before and after, every corner and end): blk_xor4 13.5 to 14.7 s
    a run against 63 to 67 s, blk_dff 12.0 to 15.5 s against 46 to 51 s,
    with every figure within 4 ps or 0.3% and the pattern's 555 printed
    values unchanged at 84 to 94 s a run against 104 to 109 s. A 400 ps
    ceiling on the pattern moved setup_margin by 15 ps and was not taken.

46. **The drawn generator put the offset bench's last decision past its
    transient.** With hual_ngen extracted, PH1 falls at the latch 11.04 ns
    into the cycle at ss, about 0.5 ns later than on its schematic, so the
    cycle 5 decision, read 9 ns after the step, fell at 120.04 ns of a
    120 ns run: q5 was not found in 6 of 8 samples. Fix: the trials run to
    122 ns, as tres does.

## Entropy latch layout

16. **A shared routing channel put every latch node across it.** The first
    layout placed one channel of met2 tracks between the NMOS and PMOS rows,
    so each inverter's gate and drain ran the whole channel height (about
    11 um) by poly, li1 and a met1 riser. Extracted wiring on A was 10.5 fF,
    and the noise bench gave 0.54 mV at -40 C against 0.64 mV on the
    schematic (`signoff sim signoff/hual.toml noise --corner tt --at
    temp=-40`, inverters then at L = 0.85 um). Fix: the rows face each other
    across the VSS and VDD rails, each inverter's gate and drain are joined
    straight across them, the channels lie outside the rows, and long gates
    narrow to a 0.27 um line past their end caps. Wiring on A fell to 3.8 fF.
    Noise is still 0.584 mV extracted against 0.647 mV schematic (same
    command, present sizes), so the row stays missed until C_A falls by
    about 1.5 fF elsewhere.

17. **A width step in a shared diffusion failed Magic's poly.7.** Where XMLR
    (W = 0.42 um) shares SR with XMFR (W = 1 um), the wider gate had 0.15 um
    of diffusion beyond it above the narrower device's width. Fix: a shared
    region with a width step is 0.33 um long and steps 0.25 um from the wider
    gate, which also keeps the narrower gate's poly 0.075 um from the wider
    diffusion. Steps under 0.15 um are not shared.

18. **The extracted latch does not resolve its output at ss.** At ss, 1.5 V,
    -40 C the offset bisection leaves its range and prints 1e6, eqres reads
    Q at 1.21 V and 1.28 V after the forcing cycles (decided_both = 0), and
    tres finds no ALOW edge (`signoff sim signoff/hual.toml offset --corner
    ss --samples 0`, then eqres and tres, extracted). The schematic passes
    all three. Cause: the output path's wires, which the schematic does not
    estimate, load minimum devices. Extracted, Q and QB carry 14 fF each,
    PH2DB 11.7 fF, RN and SN 6.6 fF, ALOW and BLOW 5.0 fF, because the
    output latch's halves sit at the two ends of the cell and cross at the
    axis. Fix: the output latch, its set and reset inverters and the PH2DB
    inverter at twice minimum. The latch benches also read Q 9 ns after
    the step, just ahead of the capture edge, in place of 7 ns: at ss a
    decision near the flip point sets Q about 8 ns after the step, and an
    early read made the bisection walk to its bound. eqres then reads
    53 uV at ss (`signoff sim build/scratch/lead.toml eqres --corner ss`,
    extracted), and the pattern at ss, 1.5 V, -40 C and 2 mV has no error
    with 0.31 ns of capture setup margin.

18d. **RAW missed two decisions at ss, 1.5 V, -40 C.** With the bias leg
    at L = 0.6 um the pattern bench at that end and 2 mV read 2 errors, with
    RAW moving up to 21 ns after CLK (scratch run of the pattern bench,
    extracted latch and XOR). Cause: at ss a 20 mV decision took 5.3 ns from
    PH2 to Q, of which 2.6 ns were the output path (A at 0.5 V to ALOW
    0.9 ns, ALOW to QB 1.07 ns, QB to Q 0.6 ns, eqres waveform). Fix: the
    NMOS that assert set and reset at twice minimum. The pattern then has
    no error there, with 0.04 ns of capture setup margin. Wider detector
    PMOS (0.55 um) gave 0.23 ns of margin but took the tt power to 251.1 uW
    and the ff noise to 0.600 mV, so they stay at minimum.

18a. **The extracted noise fell under 0.6 mV.** The extracted wiring adds
    3.8 fF to A and to B: noise 0.584 / 0.597 / 0.586 mV at tt / ss / ff,
    -40 C. Fix: CG at minimum (0.42/0.15) and the inverters at L = 0.9 um
    (N 1.2/0.9, P 2.4/0.9): 0.611 / 0.623 / 0.611 mV, extracted (noise
    bench, same scratch configuration).

18b. **The extracted latch misses the offset and resolution rows.**
    Extracted, the offset over 16 samples a corner is 1.42 / 1.25 / 1.59 mV
    at tt / ss / ff, with slopes on d of 0.21 / 0.21 / 0.24 against 0.12 /
    0.09 / 0.14 on the schematic; tres at ss is 7.3 ns (scratch runs,
    `signoff sim build/scratch/lead.toml offset --samples 16`, tres). Cause:
    DL and DR carry 4.3 to 4.4 fF of wiring, of which 0.93 fF couples DL to
    DR, where the schematic estimated 0.2 fF. Their tracks run side by side
    through the routing channel to reach the SX devices of the other half.
    Moving the met3 and met4 risers of the DL/DR crossing apart was tried and
    changed the coupling by 1% (0.924 against 0.933 fF), so it is the
    channel. The next step is the layout itself: SX placed beside the
    inverter whose drain it passes, so that the gate nodes, not the drains,
    cross the axis, with the noise margin that C_A then costs paid by a
    smaller CG-free inverter. Both rows stay in `signoff/pending`.

18c. **Analog power went over 250 uW at tt.** The pattern bench at tt
    read 252 uW with the extracted latch and XOR, against 195.5 uW before
    they were drawn (scratch runs of the pattern bench). Cause: the drawn
    phase and output wiring, the generator's drivers doubled for it (51.5 uW
    at tt), and the latch inverters at L = 0.9 um (14.5 uA each at tt).
    Tried, each in a scratch configuration with its own extracted latch:
    the bias leg ML at L = 0.6 um, 247.8 uW; ML at L = 0.7 um, 244.2 uW
    with the noise at ff, -40 C down to 0.599 mV; the detectors' series PMOS
    at L = 0.25 um, 249.2 uW. Fix: ML at L = 0.6 um alone. Both rows are
    then met with little margin (power 247.8 uW, noise 0.603 mV at ff,
    -40 C), because the inverter current that sets the power also sets the
    noise.

41. **The channel-track template put 4.4 fF on each drain (R27, R36,
    R37).** The latch's first layout ran every net of the core through
    routing channels of met2 tracks: 3.7 fF of wiring on A and B and 4.3
    to 4.5 fF on DL and DR, of which 0.95 fF coupled DL to DR
    (`signoff extract signoff/hual_es.toml hual_es`, summing each net's
    capacitors). Fix: a compact core. The inverters, SE, its dummy, SX,
    CG and the core's detector devices sit in one NMOS and one PMOS strip
    on each side of the axis, with the latch nodes on short lines between
    the two rows, DR's line on met2 beside B's met1 line, and one bridge
    pair over the axis for the drains (DR's on met2, DL's the same shape
    mirrored on met1). The bias legs, footers and output latch keep the
    outer strips and the channels. Supply straps on met2 over the core's
    rows keep the channels' phase tracks off the bridges, because a few aF
    more of one phase on one drain moved the flip point by about 0.1 mV
    (a scratch configuration with the extracted couplings made equal took
    a first cut's 0.42 mV at tt to 0.03 mV). On latch A the compact core
    is 502.4 um2 against 621.6 um2, with 2.16 fF of wiring on A and B,
    1.37 and 1.36 fF on DL and DR and 0.29 fF from DL to DR; offset sigma
    at ff reads 1.20 mV (slope 0.142, 0.90 mV not following d, 50
    samples), tres at ss 5.46 ns against 6.69 ns and noise at ff, -40 C
    0.630 mV against 0.603 mV (extracted). Minimum-width lines between
    the rows, DR's line moved to met2 and one bridge copy removed took
    DL and DR from 1.46 to 1.37 fF and A from 2.28 to 2.16 fF. Budgets
    missed: C_A is 3.2 fF over the schematic's (1.5 fF budget) and DL
    and DR carry about 1.4 fF of wiring against 0.3 fF. What keeps them
    there: the PMOS inverter's drain cannot line up with the NMOS one,
    because the SX PMOS holds the place next to the axis, so DL and A run
    side by side for about 2 um (0.38 fF); the 0.9 um gate end caps, stems
    and pads put about 1.4 fF of A on the supplies; the li1 columns that
    join the NMOS and PMOS cross-switch drains couple to each other and to
    the opposite gate node. Moving the cross switches, so that the
    inverter drains line up and the bridges shrink, is the next step.

## XOR tree (hual_xor4)

19. **Held data nodes dipped when a select flipped.** The first rewrite for
    R18 selected each mux by one latch output and a local inverter, and fed
    the data through minimum inverters. blk_xor4, now driven by four NAND SR
    latches (scratch run xor, schematic), read 188 mV at tt and 241 mV at ff
    on D3, which the latch that selects it moves through its transmission
    gate. Cause: for one inverter delay after every select edge both gates of
    the mux conduct and join D3 to D3B, and the mux node then takes its charge
    from the newly selected data node. Fix: each gate conducts only while its
    own wire is low (PMOS on Q or QB, NMOS on that wire's local inverse), so
    the (1,1) of every flip turns both gates off and the mux breaks before it
    makes. The data drivers are four times minimum, and latch outputs reach
    gates only. Same run: 64 to 87 mV at ff on the first level.

20. **The extracted tree was too slow at ss.** The first layout gave
    tpd_max_ns = 1.85 ns at ss, 1.5 V, -40 C (signoff sim of
    signoff/hual_xor4.toml, extracted), against 1.06 ns on the schematic.
    Cause: the (1,1) overlap counts in the delay, because a mux makes only on
    the falling wire, and it grew from 0.39 to 0.57 ns with the layout's load
    on Q and QB. The mux nodes also carried 4 to 5 fF of wiring against the
    0.5 fF estimate, mostly local interconnect strips drawn over the whole
    cell height. Fix: minimum select inverters (overlap 0.50 ns), strips drawn
    only as far as their track, and the second-level gates and the output
    inverter at twice minimum: 1.49 ns (run X below). The wider gates raise
    the held-node excursion at 1.95 V to 10.3 to 12.3% of the supply in the
    block bench (B and BB). In the whole core (pattern at tt, extracted
    XOR and latch, run Y) the row xor4_disturbance misses: 11.2% of the
    supply at 1 mV and 9.5 to 12.0% at the supply and temperature ends, on
    BB, where the second-level select and its local inverse conduct together
    for one inverter delay. The fix is in note 33.

21. **Local interconnect failed li.5 at every strip end.** Both Magic and
    KLayout flagged the end contacts of each source and drain strip: a
    strip that stops at the diffusion edge encloses its last licon by
    0.06 um, and li.5 needs 0.08 um on one of each pair of adjacent sides.
    Fix: every strip runs 0.1 um past its diffusion.

33. **The second level's overlap could not be timed away (R31).** A and
    its local inverse AB conduct together for one inverter delay after
    every A edge, and both second-level gates then joined B to BB through
    M: 12.7% of the supply at ff, 1.95 V, -40 C (run H). A break-before-make
    transmission-gate level needs a non-overlap pair on its select, about
    1.5 gate delays on the slow path, where the delay row had 5 ps left.
    Fix: the second level is a static AOI22, X = NOT(AB·B + A·N23), on
    buffered copies of M01 and M23 and their inverses, so no node of it is
    a pass terminal. The first static cut read 1.542 ns at ss, 1.5 V,
    -40 C (blk_xor4, extracted): on a rising M01 or M23, X rose through two
    PMOS in series while their middle node sat at X's level, and minimum A
    and N23 inverters carried the AOI's gates and 2.4 fF of wire. With the
    A and N23 PMOS next to the supply, 2.52 um PMOS, a 1.26 um AB·B stack
    and 1.26/1.26 um A and N23 inverters it reads 1.339 ns, and the worst
    held-node excursion over the 12 ends is 6.41% (SEL2, coupled from D3),
    5.90% in the pattern bench at ff, 1.95 V, -40 C and 2 mV (scratch runs
    of `signoff sim signoff/hual.toml blk_xor4` and `pattern`). Packing
    the layout's tracks by least wiring first doubled the coupling of Q0
    to QB0 (0.20 to 0.96 fF), which lengthened the latch's (1,1) overlap by
    about 50 ps, so the first-level tracks keep their rows. The tree is
    300.0 um2, from 321.3 um2.

Run X: `signoff sim build/scratch/xor.toml blk_xor4 -j 3` (include
signoff/hual.toml, the extracted XOR, the flip-flop as schematic), every
corner at both supply and temperature ends.
Run Y: `signoff sim build/scratch/xor.toml pattern --corner tt -j 3`, the same
configuration, with the pattern_2mv ends at tt.
Run E: `signoff run signoff/hual.toml` on the working tree with the model at
five groups of four latches and nine bisection steps (2026-12-23).
Run F: the same, the model at three groups and eight steps.
Run G: the same again with the tres transient lengthened, on the working
tree of commit 62e99ac.
Run H: the same as G with SX at 0.84 um and the detector pull-downs at
0.42 um (notes 25 and 26), on the working tree of commit a61784c.
Run P0: `signoff sim signoff/hual.toml pattern --corner tt` on the circuits
of run H with the power split added to the pattern bench.
Run S: `signoff sim build/study/study.toml BENCH -D cand=NAME`, scratch
runs that the repository does not keep: signoff/hual.toml's benches with the
candidate's latch schematic and its layout from layout/hual_es.py, extracted,
the generator and flip-flop as schematics; tres and eqres at ss, noise at
-40 C, offset with 17 samples at ff, pattern at tt and 1 mV.
Run P1: `signoff sim signoff/hual.toml pattern --corner tt --at imb_mv=1
--at vdd=1.8 --at temp=27` with the generator of note 34.
Run I: `signoff run signoff/hual.toml` on the working tree of the commit
that the README's results name, with the XOR of note 33, the generator of
note 34 and the model's search of note 28.
Run Q: `signoff sim signoff/hual.toml offset --corner CORNER --schematic
--samples 50`, then `make offset-summary` on its folder, on edited copies of
the latch's schematic that the repository does not keep (note 38).
Run J0: `signoff sim signoff/hual.toml BENCH` and `signoff run
signoff/hual_es.toml` on latch J drawn, and on its variants of note 43,
scratch copies that the repository does not keep.
Run J: `.ci/run` on a clean clone of the commit that the README's results
name, with an empty HOME (latch J2, the generator of note 42).
Run T: `signoff sim signoff/hual.toml BENCH --schematic` on edited copies of
the latch's schematic that the repository does not keep: tres at ss, noise
at -40 C at each corner, offset with 50 samples at ff, eqres at ss, pattern
at tt and 1 mV (note 39).
Run M: `signoff sim signoff/hual.toml model --corner CORNER -j 2` on the
working tree of the model's secant search, two samples a corner, with the
generator and flip-flop as schematics.
Run R: `signoff sim signoff/hual.toml BENCH --corner CORNER -j 2` on
blk_xor4, blk_dff and pattern, before (a copy of commit f2d683d) and after
the changes of note 45, with the generator and flip-flop as schematics.

Run N: `signoff sim signoff/hual.toml BENCH --corner CORNER -j 3` and
`signoff run` of the block configurations on the generator and flip-flop
drawings before and after notes 47 and 48, every block extracted once both
were drawn; pattern at tt, 1.8 V, 27 C and 1 mV for the power.
Run K0: `signoff run signoff/hual.toml` on the working tree with every block
drawn, before notes 50 and 51.
Run K1: `signoff sim signoff/hual.toml flow` and `health_bench` on the
working tree of note 51.
Run L0: `signoff sim signoff/hual.toml model -j 6` on commit 7c3d7ec, the
six model runs of the drawn core, read by `scripts/health_cutoffs.py
--runs` for note 55.
Run L: `.ci/run` on a clean clone of commit c0dac09, with an empty HOME
(every block drawn and extracted, the health tests in the flow); 31.6
minutes, over the 30-minute aim (note 56).
Run O1: `signoff sim signoff/hual.toml BENCH -j 8` (offset at each corner,
eqres, noise, tres, pattern at tt, model, health_bench) and `signoff run
signoff/hual_es.toml` on the latch with SE at 0.63 um (note 57); runs T1 to
T3, the tres bench at ss and the pattern bench at tt on copies of it (note
58).
Run W: `.ci/run` on a clean clone of the commit that the README's results
name, with an empty HOME.
Run W2: the same on commit c302922, with the same table and values.
Run W3: the same on commit 76a48f7, in a temporary folder, with the same table.
Run V0: `signoff sim signoff/hual.toml eqres --corner ss` on commit b0ab688
(the eqres bench of note 59 on the latch of run W), and scratch transients
of that deck, forced 1, none, forced 0, none, on copies of the deck and of
its extracted netlist that the repository does not keep.
Run V1: `signoff run signoff/hual.toml` on the working tree of commit
832c487 (the detector of note 59); its logic benches failed for want of
their Python environment, and its model runs give the health tests'
defaults.
Run V1S: `signoff sim signoff/hual.toml model --corner ff --seed S` for S of
2, 3 and 4, on commits b0ab688 and 832c487.
Run V2: the 50 offset decks of run V1 at ff, run by ngspice on edited copies
of their extracted netlist that the repository does not keep (note 60).
Run V: `.ci/run` on a clean clone of commit bd7282f, with an empty HOME.
Run V3: the same on commit e66d569, with the same values.
