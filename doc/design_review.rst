Hual design review
==================

Hual is a latch-based true random number generator on sky130. Four
auto-zeroed entropy latches store their own trip points on their gate nodes
during equalization, decide once per 50 MHz cycle, and are XORed through a
transmission-gate tree into a capture flip-flop that gives RAW. A 4-bit
von Neumann post-processor with waiting follows in logic.

The plan was reviewed before any circuit existed (R1 to R15), the first
transistor circuit was reviewed next (R16 to R21), and the plan as revised
by those findings was reviewed again (R22 to R25). A second review of the
plan found two further cases that held for the plan. The landing that built
every part was reviewed (R26 to R31), and the plan revised for it was
reviewed again (R32 to R36). The landing of the latch's current was
reviewed (R37 to R40), and the plan revised for it once more (R41 to R45).
Every finding was shown
by a failing case, and no requirement was eased for any of them. The table
gives each finding with its severity, the fix or the reason for none, and the
test or run that covers it. The numbers in the failing cases are the review's
own. They are hand estimates for the plans, and for R16 to R21 they come from
the first circuit's schematic (its whole sign-off run and single runs of the
block and pattern benches). Figures and rows are named, not quoted, because
they follow the circuit. A row that is not met yet stands in
``signoff/pending``, which CI prints on every run.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1 Offset and noise on the first plan's capacitances
     - A drain capacitance CD of 2.5 to 4 fF needs 40 fF on the gate for the
       offset row, where noise at -40 C falls near 0.3 mV. Sized for noise,
       the residual is near 0.5·d.
     - high
     - Every capacitance on both nodes is budgeted. The gate node C_A is set
       by the noise row, and the offset row is met by a small CD and an
       inverter gain of 50 or more. The outputs load the gate side.
     - ``noise.ca_ff`` and ``offset.ca_ff`` print C_A. CD is answered by the
       offset summary's slope (the CD/C_A term) and by the extracted wiring
       of DL and DR in design-log note 18b; a separate figure is not
       printed.
   * - R2 Trip points stored at one bias, decided at another
     - A footer switched at PH2 moves the inverters from the bias leg's few uA
       to tens of uA as evaluation starts, leaving about 1 mV rms of beta and
       weighting mismatch uncompensated.
     - high
     - The footer is driven by PH2D, delayed by four or more regeneration time
       constants, so the decision is taken on the bias leg's current alone.
     - ``pattern.ph2d_ns`` and ``blk_ngen.ph2d_delay_ns`` at each corner.
       The trip points with the footer off and on are not printed; the
       sensitivity runs of design-log note 9, with and without the footer
       (inverter NMOS 0.139 and PMOS 0.080 of their d with it, 0.105 and
       0.108 without, at ff, schematic), show what the footer's timing does
       to the compensation.
   * - R3 Capture raced the output gating, and (1,1) reached the XOR
     - Q = NAND(DL, PH2) went to (1,1) on the PH2 fall that clocks the
       flip-flop, with a hold margin near zero at ff.
     - high
     - Output NANDs gated by PH2D set a NAND SR latch in each cell, which
       holds a complementary pair from one decision to the next.
     - ``pattern.setup_margin_ns`` and ``pattern.hold_margin_ns``, and rows
       ``dff_setup``, ``dff_hold`` and ``xor4_function``.
   * - R4 The gap amplifies, so figures were referred to different inputs
     - The free drains amplify what A and B hold when SE opens by 3 to 6
       times, while a bench step later in the gap weighs 1, so ``offset_mv``
       and ``vn_mv`` would be in different units.
     - medium
     - Every imbalance is referred to A-B at the instant SE opens, and each
       bench lands its step there, timed from its own PH1 edge.
     - Every latch bench prints ``tph1f_ns`` (PH1 falling at the cell) and
       steps there. The pattern bench prints ``pattern.step_min_mv`` and
       counts a step off its target in ``pattern.errors``.
   * - R5 RAW into the post-processor was a same-edge race
     - RAW moves 0.4 to 1.5 ns after the clock edge on which the logic would
       sample it.
     - medium
     - The logic samples RAW on the opposite edge, and the flow's input delay
       is taken from the measured CLK to RAW times.
     - ``pattern.clk_raw_min_ns`` and ``pattern.clk_raw_max_ns`` at every
       corner. ``rtl/hual_vn4w.sv`` takes RAW on the falling edge of clk,
       and the flow's SDC gives RAW an input delay of 0.42 to 1.20 ns after
       the rising edge, the least and greatest of those figures; the flow's
       rows time the path at slow and fast.
   * - R6 The capture edge reset the latch outputs at ff
     - At ff, 1.95 V, 105 C a NAND plus the fastest XOR gives about 0.1 ns of
       hold against 0.2 ns.
     - high
     - The SR latch of R3.
     - ``pattern.setup_margin_ns`` and ``pattern.hold_margin_ns`` in every
       pattern run, at every corner and end.
   * - R7 Equalization could not clear the previous decision at ss
     - At ss, -40 C, 1.5 V, Vtn + \|Vtp\| fills the supply, and a shared tail
       starved by the bias leg gives under 1 uA and about 10 ns of slewing
       in an 8 ns phase.
     - high
     - Low-threshold inverters and a bias leg per side, sized at that corner
       for 3 uA or more.
     - ``noise.i_inv_ua``, ``noise.gm_us`` and ``noise.rse_kohm`` at ss,
       -40 C, and row ``eq_residual`` with the guards of ``eqres``
       (design log, notes 2 and 4).
   * - R8 The footer changed the operating point between storing and deciding
     - Current-factor mismatch at ff moves the trip point differently in the
       two states, about 1 to 2 mV.
     - high
     - The delayed footer of R2. Both terms enter the residual budget.
     - As R2.
   * - R9 eq_residual could pass a latch that never equalized
     - With SE and SX swapped the latch self-biases in PH2 and latches in
       PH1, so both runs end equal and read near 0 uV.
     - high
     - ``eqres`` prints a failing value unless the forcing cycles decided both
       ways and A-DL and B-DR are under 1 mV at the end of equalization.
     - ``eqres.decided_both``, ``eqres.equalized``, ``eqres.a_dl_uv`` and
       ``eqres.b_dr_uv``. The guard has caught a circuit that did not
       equalize (design log, note 4). Planted fault 1 (SE and SX phases
       swapped) must fail ``eq_residual``.
   * - R10 Noise fell below 0.6 mV at the proposed gate capacitance
     - With gamma near 2/3, 12.7 fF gives 0.58 mV at -40 C before wiring and
       the bench capacitor, and MOS gate capacitance peaks at the cold fast
       corner.
     - high
     - C_A is set at the corner where C(V) is largest, and the noise row runs
       at every process corner at -40 C.
     - Row ``noise_rms`` (``noise.vn_mv``) and ``noise.ca_ff`` at tt, ss and
       ff, all at -40 C.
   * - R11 The capacitor budget could not meet offset and noise together
     - The inverters' own gates were missing from the noise capacitance, and
       a realistic CD gave a residual of 1.8 to 3.3 mV.
     - high
     - As R1, with narrow long inverters and switches with shared
       diffusion; SX is at 0.84 um for the regeneration speed at ss
       (design-log note 25), the others at minimum.
     - As R1.
   * - R12 The offset budget left out terms and spent its headroom twice
     - Switch injection, bias tracking and lower gain at ff were missing, and
       the 10% standard error of a 50-sample sigma was counted as spare
       budget.
     - medium
     - Every term is kept inside the 1.0 mV design target, with a first-cut
       budget of about 0.8 mV.
     - Row ``offset_sigma`` and ``make offset-summary``. The per-device
       sensitivity runs of the design log (notes 3 and 7) are scratch runs.
   * - R13 4 ns and 60 uV were out of reach at ss, -40 C, 1.5 V
     - Standard-threshold devices at 0.2 to 0.4 uA give a time constant of
       1.4 to 2.5 ns, and mid-rail transmission gates of 0.5 to 1 Mohm.
     - high
     - Low-threshold inverters and switches, with gm of 60 uS or more at that
       corner. Their capacitance and injection are carried into R1 and R12.
     - ``noise.gm_us`` and ``noise.rse_kohm`` at ss, -40 C, and rows
       ``tres_slow`` and ``eq_residual``.
   * - R14 Gap against phase length, and the hold race
     - Phases of 8 ns need a gap of 1.0 ns or less at 45% duty, while a gate
       gap spreads about 3 times across corners.
     - medium
     - A gap of 0.3 ns or more at ff and 1.0 ns or less at ss. The bench times
       its step from the measured edge, and capture uses the SR latch of R3.
     - Rows ``ngen_gap12``, ``ngen_gap21``, ``ngen_ph1_width`` and
       ``ngen_ph2_width`` at every corner and at both supply and temperature
       ends, the duty rows at 45% and 55% in ``blk_ngen``, and
       ``pattern.gap_ns``.
   * - R15 CI time was set by the model
     - Six runs of 64-latch bisections, each on one core, take about 35 to
       45 minutes.
     - medium
     - Groups cut to what the median needs. The model's run holds three
       groups of four latches (12), each on a phase generator of its own,
       and the measured time of each bench, the fault reruns included, is
       recorded against 8 cores and 30 minutes.
     - ``make bench-times`` and the bench times in the README.
   * - R16 The residual offset has a part that the compensation cannot reach
     - Regressed on d, the residual has a slope of 0.10 to 0.13 and leaves
       0.80 to 1.11 mV that does not follow d, set by the switches' injection
       mismatch.
     - high
     - Both parts are budgeted at every corner: slope 0.08 or less in
       magnitude and an uncorrelated part of 0.8 mV or less.
     - ``make offset-summary`` (slope and uncorrelated part per corner) and
       row ``offset_sigma``.
   * - R17 Resolution at ss is lost before the footer and after it
     - At ss, -40 C, 1.5 V, PH2D arrives 1.5 ns after PH2 with A-B near
       3 mV, and the rising side then slews for about 2.5 ns.
     - high
     - 1.0 ns or less from PH2 to the footer at ss, 3.5 ns in all.
     - Row ``tres_slow``, the three attempts of design-log note 12, and the
       three intervals of ``tres``:
       ``tres.ph2d_ns`` (PH2 to PH2D), ``tres.grow_ns`` (PH2D to 30 mV) and
       ``tres.full_ns`` (30 mV to 90% of VDD).
   * - R18 The XOR sees (1,1) on every latch flip
     - The NAND SR latch raises Q before QB falls, so both gates of a pair
       conduct for about 220 ps and pull a held neighbour's output up to
       0.35 V off its rail, coupling cells that the model takes as
       independent.
     - high
     - Each gate pair of the XOR is selected by one wire and its local
       inverse, never by Q and QB together.
     - ``blk_xor4`` driven by real SR latches, and the pattern figures
       ``overlap_max_ns`` and ``disturb_max_pct`` with the project row
       ``xor4_disturbance``.
   * - R19 Block rows judged on loads and conditions that are not the core's
     - ``blk_ngen``'s loads show a larger gap and PH2D lead than the core,
       and at ff, 1.95 V, -40 C the core's gap is under 0.3 ns where no row
       runs.
     - medium
     - Block benches carry the real next stage and wire loads from the kit's
       per-micron capacitance, and block rows hold at both supply and
       temperature ends.
     - Block rows with ``at`` at both supply and temperature ends, the real
       next stages in the ``blk_*`` benches, and ``make crossings`` with
       ``doc/crossings.md``.
   * - R20 The project's measurement code had no tests, and some figures could
       not fail
     - The offset summary skipped a missing log and took nan and 1e6, and
       the bench-time script skipped unfinished runs and printed negative
       times. A margin with no RAW transition read 1e9 ns, and the
       flip-point search returned 9.99 mV for a flip point beyond its bound.
     - high
     - Tests for every script of the project's own. A search that hits its
       bound, and a margin that saw no transition, print a failing value.
     - ``make unit`` (``tests/test_offset_summary.py``,
       ``tests/test_bench_times.py``, ``tests/test_gen_pattern.py``,
       ``tests/test_stability.py``), and the failing values that
       ``benches/latch_flip.inc`` and ``benches/pattern.sp`` print for a
       search at its bound and a margin without a transition.
   * - R21 Claims without a record, and a frame that hides failures
     - Duty ends claimed without a run, variant runs not reproducible from
       the repository, CI replacing an empty HOME and losing the pending list
       when an earlier step fails, and two review documents in two folders.
     - medium
     - Duty ends as rows of the generator's bench, variants named as scratch
       runs, the pending list printed on every exit, and one ``doc/`` folder
       with this one table.
     - This table, ``.ci/run`` (which keeps the HOME it is given and prints
       ``signoff/pending`` on every exit), and the duty rows at 45% and 55%
       in ``blk_ngen``.
   * - R22 A larger C_A cannot bring the injection part to its budget
     - The uncorrelated 1.11 mV at ff needs 25.8 fF for 0.8 mV, where noise
       falls under its row, and at the 0.65 mV noise guard the total is
       still 1.07 mV.
     - high
     - The switches' channel charge itself must fall.
     - The offset variants and the sensitivity runs recorded in the design
       log (notes 7, 9, 10 and 18b) and row ``offset_sigma``.
   * - R23 An earlier footer alone cannot meet 4 ns
     - After the footer the first circuit needs 3.97 ns more, about 0.65 ns
       per e-fold, so a footer at 1.0 ns still gives 4.97 ns.
     - high
     - The growth after the footer is budgeted at 2.5 ns (an e-fold of 0.4 ns
       or less at ss), with the tt power that it costs.
     - As R17, row ``tres_slow`` with ``tres.ph2d_ns``, ``tres.grow_ns`` and
       ``tres.full_ns``.
   * - R24 An earlier footer brings back the output NANDs' kick
     - With PH2D at 1.0 ns the NANDs switch near 1.5 ns, when A-B is about
       3 mV, and kick the undecided pair by about 2 mV.
     - medium
     - The output NANDs are replaced by resolution detectors, NOR(A, PH2DB)
       and NOR(B, PH2DB), which set the SR latch only once a gate node has
       fallen to about 0.4 of VDD, and the capture setup margin is
       checked again.
     - ``tres.ph2e_dab_mv`` (A-B when a detector trips, at least 30 mV at
       every corner, project row ``ph2e_resolved``) and the pattern bench's
       ``setup_margin_ns``.
   * - R25 Planted fault 2 could not fail its model row, and model reruns were
       not budgeted
     - With gate capacitance moved to the drain, the offset-to-noise ratio
       rises to about 2 and the median bias to about 0.08, far from 0.3,
       while a 48-latch model deck costs 2.4 ks of CPU, and as much again
       for a fault.
     - medium
     - Fault 2 becomes a one-sided slip with a systematic offset of
       3 sigma_n or more, and the model's groups and fault reruns are counted
       in the run budget.
     - Planted fault 2, the SE dummy drawn in one half of the latch only,
       must fail ``xor_bias_median``. Its flip points leave the 10 mV search
       range, so every group reads the bias of a latch that always decides
       one way.
   * - Second review, case 1: a fixed offset escapes every latch row
     - The offset row takes a sigma, which removes the mean, and ``tres`` and
       ``eqres`` cancel a fixed offset too, so a latch whose samples all lean
       one way (unequal layout coupling, a phase line over one node) passes.
     - medium
     - The project row ``offset_mean`` holds the flip point without mismatch
       within 0.66 mV at every corner, so that mean and the 1.0 mV design
       sigma stay within 1.2 mV together.
     - Row ``offset_mean``, aimed at the extracted latch, and planted fault 3
       (a phase line over node A), which must fail it.
   * - Second review, case 2: the position of the valid bits in ``bits[3:0]``
       is undefined
     - A collector that reads ``bits[nbits-1:0]`` from logic that packs from
       the top would store constant zeros as key material, and a bench that
       follows the logic's own packing would not see it.
     - high
     - The valid bits are ``bits[nbits-1:0]``, unused bits are zero, and
       ``valid`` is high for one clock per block with ``nbits`` above 0.
     - The cocotb bench (``vn_bench``) reads every word through a collector
       of its own that takes ``bits[nbits-1:0]`` and counts a set unused
       bit, a valid with ``nbits`` at 0 and a valid of more than one clock
       as failures. Planted fault 4 must fail it.
   * - R26 At ss the latch starves on its own thresholds
     - One latch in equalization draws 30.7 uA at tt and 5.2 uA at ss
       (1.5 V, -40 C), so each inverter carries 2.6 uA at ss and the e-fold
       is 0.65 ns against the 0.35 ns that a 4 ns decision needs. Of 261 uW
       at tt the latches take 196 uW and the generator 53 uW against about
       26 uW of C V^2 f on its phase lines.
     - high
     - The split is a figure of the pattern bench: each block has a supply
       pin of its own in ``hual_core`` and the bench prints each block's
       mean current over PH1, PH2 before PH2D, PH2D and the gaps. The
       generator keeps only the device of each timed edge at size and makes
       PH2D from a small AND gate, 45.0 uW from 52.6 uW (design-log note
       34). Six latch candidates were run extracted
       (design-log notes 30 and 31, ``doc/latch_design_space.png``): every
       one that is faster at ss loses the noise row, the offset or the
       power, so the latch keeps its sizes and ``tres_slow`` stays in
       ``signoff/pending`` with its best figure.
     - ``pattern.p_es_uw``, ``p_ng_uw``, ``p_xor_uw``, ``p_ff_uw``,
       ``i_eq_latch_ua`` and the ``i_BLOCK_PHASE_ua`` figures at every
       pattern run; rows ``power_tt`` and ``tres_slow``.
   * - R27 The drawn wiring on DL and DR doubles the compensation's slope
     - 4.3 to 4.4 fF of channel-track wiring on DL and DR takes the slope on
       d from about 0.1 on the schematic to 0.21 to 0.25, and offset_sigma
       to 1.30 to 1.48 mV.
     - high
     - The latch is drawn as a compact core: inverters, SE, its dummy, SX
       and CG at the axis, the latch nodes on short lines between the two
       rows and one bridge pair over the axis (design-log note 41). DL and
       DR carry 1.48 fF of wiring, A and B 2.29 and 2.30 fF. The 0.3 fF drain budget
       is missed: the SX PMOS holds the place beside the axis, so the
       inverter drains do not line up.
     - ``offset_sigma`` and ``make offset-summary`` (slope and charge per
       corner); the node capacitances in the README.
   * - R28 Large-signal growth is as slow as the small-signal part
     - At ss a forced 16 mV imbalance takes 3.4 ns to reach 90% of VDD,
       and the decisive run spends 3.05 ns from 30 mV to 90%.
     - medium
     - Answered with R26. Candidate F of design-log note 30 carries twice
       the current at ss and still reads 4.43 ns (1.74 ns from 30 mV to
       90%). Pending with ``tres_slow``.
     - ``tres.grow_ns`` and ``tres.full_ns``, row ``tres_slow``.
   * - R29 Rows of the extracted latch are reported as schematic
     - Each latch bench also holds the undrawn phase generator, so signoff
       prints "on the schematic" for offset, noise, tres and eqres.
     - medium
     - The generator and the flip-flop are drawn (``layout/hual_ngen.py``,
       ``layout/hual_dff.py``), each signed off in its own configuration,
       and every bench simulates all four blocks extracted, so no row is
       reported on the schematic (run W). Their wire-load estimates are out
       of the schematics (design-log notes 47 and 48).
     - The status column of ``build/signoff/hual/spec/table.md``;
       ``signoff run`` of ``signoff/hual_ngen.toml`` and
       ``signoff/hual_dff.toml``.
   * - R30 The model's tres agreement misses for a bench reason
     - 22.9% at ss in one sample, because the group deck searched each
       pair's flip point after an unforced decision.
     - medium
     - The pair's flip points are searched after a forced 1 and a forced
       0, and each 0.2 mV trial is taken past its own direction's flip
       point (design-log note 28).
     - Row ``model_tres_agreement``.
   * - R31 The second XOR level still overlaps
     - 12.7% of the supply at ff, 1.95 V, -40 C against the 10% project
       row.
     - medium
     - The second level is a static AOI22 on buffered copies of M01 and M23
       and their inverses, so no held node is a pass terminal there. A
       break-before-make transmission-gate level needs a non-overlap pair
       on its select, about 1.5 gate delays that the 1.5 ns delay row does
       not hold (design-log note 33). The first level keeps its
       transmission gates.
     - Project row ``xor4_disturbance`` (``pattern.disturb_max_pct`` at
       every corner and end).
   * - R32 R26's first currents came from a metastable output latch
     - A DC point of the latch in equalization had Q and QB at mid-rail,
       which never happens in use, and 31.8 of its 62.5 uA at tt flowed
       there.
     - medium
     - Currents are taken with the output latch decided: the noise bench
       reads the mean supply current of a transient that starts with Q
       high and prints a failing value if Q and QB end less than half the
       supply apart (design-log note 32), and the pattern bench averages
       each phase of its 64 cycles.
     - ``noise.i_latch_ua`` at every corner, ``pattern.i_eq_latch_ua`` at
       every corner and end.
   * - R33 A leg that limits tt lifts the trip point out of SE's reach
     - Sizings that meet the current targets raise VM at ss to 0.80 or
       0.88 V, and SE's resistance rises by one to three orders of
       magnitude.
     - medium
     - No leg is added: the latch keeps VM at 0.70 V and SE near 46 kohm
       at ss. The study of design-log note 30 found the same rise (0.79 to
       0.81 V, 0.7 to 1.3 Mohm) on the sizings with the least spread.
     - ``noise.vm_v`` and ``noise.rse_kohm`` at every corner, -40 C.
   * - R34 The health tests' alarm would stick on every part within a
       second
     - SP 800-90B's alpha is per sample and RAW runs at 50 Msample/s, so at
       H = 1 about 24 repetition-count alarms a second are expected.
     - high
     - A failed test restarts with the next sample and is counted
       (``rct_failures``, ``apt_failures``), and the alarm sticks only when
       ``alarm_count`` failures fall within ``alarm_window`` samples of the
       first (defaults 6 and 16384). Computed at the defaults (run W's
       health bench), an unbiased source fails once in about 24 hours
       (1.1e-5 a second) and the worst model group with its memory 7.3
       times a second, with false alarms at 6.8e-50 and 4.9e-15 a second;
       a source failing at the cutoffs' bound of 2^-20 a sample sets the
       alarm 3.7e-10 times a second, under once in ten years. The counting
       is measured at lowered cutoffs: 594 repetition failures against
       587.1 computed and 77 proportion failures against 84.5.
     - ``health_bench`` rows ``health_detection``, ``health_false_failures``
       and ``health_alarm_rate``.
   * - R35 Cutoffs from the median H are wrong for a quarter of the parts
     - Cutoffs from the median group give a 75th-percentile part 763
       repetition and 3.4e4 proportion alarms a second.
     - high
     - The cutoffs are inputs of ``hual_logic``. Their defaults (42 and
       795) come from H = 0.496, the worst of the model's 18 groups over its
       six runs on the drawn core (run O1 of the design log, the same model
       runs as run W's, ss sample 2 group 0), with the XOR stream's memory
       included
       (``scripts/health_cutoffs.py``, design-log note 55); the README gives
       the derivation and the detection limit (a window fails at P(1) of
       0.776 with even odds).
     - ``tests/test_health_cutoffs.py``; the README's derivation.
   * - R36 The compact-core budget leaves ff at the offset limit
     - With 1 fF of wiring on DL and DR the slope at ff is about 0.16 and
       the offset 1.13 to 1.23 mV.
     - medium
     - The switch charge is cut first (R41) and the latch drawn compact
       (R27). Drawn, latch J2 read slopes of 0.135 / 0.118 / 0.162 at tt / ss / ff and 1.14 / 0.90 / 1.31 mV (run J), 1.35 mV at ff once every block was drawn (run L); with SE at 0.63 um it reads 0.129 / 0.106 / 0.168 and 0.891 / 0.796 / 1.123 mV (run W, design-log note 57), and ``offset_sigma`` is met at every corner.
     - ``offset_sigma``, ``make offset-summary``.
   * - R37 The design-space verdict belongs to the channel-track template
     - Latch A read 4.36 ns at ss and 0.679 mV of noise at ff on its
       schematic against 6.69 ns and 0.603 mV extracted, so each candidate
       drawn on that template was judged with about 6 fF more on A and B
       and 4.3 fF more on DL and DR than its schematic.
     - high
     - The compact core was drawn first and latch A run on it (5.46 ns,
       0.630 mV, extracted). The candidates were then screened on their
       schematics (design-log note 39), and the chosen latch J drawn by the
       compact script: J read 5.11 ns but 80 uV of equalize residual and, with SE at 0.63 um, 259 uW (design-log note 43). J2 meets both, at 5.39 ns against 6.69 ns in run I, and 5.34 ns with SE at 0.63 um (run W). A scratch rerun of J's extracted deck without wiring reads 3.97 ns, and three attempts on the drawn core gained 0.03 to 0.07 ns (design-log note 58), so ``tres_slow`` stays in ``signoff/pending``.
     - Rows ``tres_slow`` and ``noise_rms``; the study table of design-log
       note 39 and ``doc/latch_design_space.png``.
   * - R38 CI has outgrown its 30-minute aim
     - A clean-clone run took 36.4 minutes on 8 cores; the offset bench and
       the model's runs take most of the CPU time, and the fault that
       moves a model figure reruns six model runs.
     - high
     - The latch and model searches close their brackets by secant steps
       on the growth of A-B (5 to 9 runs a sample), the block benches save
       only what they measure and step by truncation error, and a model run
       takes 150 to 200 s (design-log notes 44 to 46 and 50). Run W took
       19.97 minutes on 8 cores with all four blocks extracted and five
       faults (about 90 CPU minutes); run L took 31.6 minutes until planted
       fault 2's model runs stopped searching latches that move against
       their step (design-log note 56).
     - The README's bench times, per bench and fault, from run W; not a
       gate.
   * - R39 The XOR tree's second level is static
     - The specification names a transmission-gate XOR tree; a
       transmission-gate second level moved a held node 12.7% of the
       supply (run H), and a break-before-make select costs about 1.5 gate
       delays.
     - low
     - None to the circuit. The datasheet's operation section names the
       static AOI22 second level and its reason; the first level keeps its
       transmission gates.
     - Rows ``xor4_delay`` and ``xor4_disturbance``.
   * - R40 The noise row has no margin left for any added capacitance
     - Noise at ff, -40 C was 0.603 mV extracted against 0.6 mV.
     - medium
     - The compact core's smaller C_A: 0.614 / 0.636 / 0.611 mV at tt / ss / ff (run J), against 0.603 mV at ff in run I, and 0.620 / 0.626 / 0.617 mV with SE at 0.63 um (run W). The 0.62 mV budget is missed at ff by 3 uV, because J2's bias leg trades noise for power.
     - Row ``noise_rms`` at every corner.
   * - R41 No C_A meets both the noise and the offset budget while the
       switch charge stays
     - At ff 0.95 mV not following d at C_A 23.1 fF is about 22 aC of
       charge mismatch; 0.62 mV of noise caps C_A near 20.5 fF, where that
       charge alone is 1.07 mV.
     - high
     - SE at minimum width, its low-threshold dummy turned round onto
       PH1B, the SX PMOS closed with the footer on PH2DB and a
       low-threshold footer: 25.2 to 14.9 aC at ff on the schematic
       (design-log note 38). The kit scales a small standard NMOS's
       threshold mismatch about four times, which ruled out a
       standard-threshold dummy (note 36); a slower PH1 fall did not help
       (note 37). J2 took SE back to 0.84 um for the drawn latch's equalize residual and read 19.4 / 11.9 / 22.3 aC at tt / ss / ff (run J); with SE at 0.63 um, which J2's equalize residual allows (34.6 uV at ss), it reads 14.3 / 11.4 / 18.1 aC (run W), so the budget is met at ss alone and missed at tt by 0.3 aC.
     - ``make offset-summary`` prints C_A and the charge per corner
       against 14 aC; row ``offset_sigma``.
   * - R42 Latch A cannot reach the tres budget, and the short-channel
       family loses the compensation
     - A reads 4.36 ns at ss on its schematic; B, C and E read slopes of
       0.28 to 0.31 at ff.
     - high
     - Candidates at A's inverter length, screened on the schematic with
       50 samples at ff (design-log note 39). A pull-up on each gate node,
       gated by the other half's detector, and a wider SX NMOS took the
       schematic to 3.86 ns (J). No candidate read a slope of 0.12 or less
       at ff on the fixed draws, A included (0.191); J reads 0.142 there
       and 0.108 and 0.094 at tt and ss, and was drawn as the best of the
       study. Drawn, J needed more power than the row allows, and J2 gives its speed back (5.39 ns; 5.34 ns with SE at 0.63 um, run W).
     - Row ``tres_slow`` and ``tres.grow_ns``, ``tres.full_ns``.
   * - R43 A faster decision gives no crowbar credit
     - B of the earlier study resolved 1.58 times faster at ss and still
       cost 14 uW more at tt.
     - medium
     - Each candidate's tt cost is its equalization current at about
       4.0 uW per uA a latch: J draws 2.3 uA more than A and costs 10.1 uW
       on the schematic. Drawn, J read 259.3 uW; J2 243.8 uW (run J), and 249.38 uW with every block drawn and SE at 0.63 um (run W).
     - Row ``power_tt``, ``pattern.i_eq_latch_ua``.
   * - R44 An offset budget of 1.1 mV breaks offset_mean's arithmetic
     - At 1.1 mV a 50-sample sigma reads over 1.2 mV at one corner about
       one run in six.
     - medium
     - The design budget stays at 1.0 mV at every corner. J2 read 1.14 / 0.90 / 1.31 mV (run J); with SE at 0.63 um it reads 0.891 / 0.796 / 1.123 mV (run W), so the 1.0 mV budget is missed at ff and the 1.2 mV row is met at every corner.
     - Rows ``offset_sigma`` and ``offset_mean``.
   * - R45 The false-alarm rate at the default cutoffs cannot be measured
       in CI
     - A false repetition-count failure comes once in about 2.1 million
       samples at H = 1, beyond a one-minute Icarus bench.
     - medium
     - The counting is measured at lowered cutoffs (repetition 9,
       proportion 522) on 300,000 unbiased samples: 594 repetition failures
       against 587.1 computed and 77 proportion failures against 84.5. The
       rates at the default cutoffs are printed as computed, and named so.
     - ``health_bench`` rows ``health_rct_count_ratio`` and
       ``health_apt_count_ratio``.
   * - Memory of the last decision
     - The detector stack's node, recharging in equalization, moved the flip
       point 186 uV toward repeating at ss.
     - high
     - Detector pull-up supplied from PH2D (design-log note 59).
     - Rows ``eq_residual`` and ``eq_residual_ends``, as the flip point's
       shift.
