# Hual true random number generator

Hual is a latch-based true random number generator macro on SkyWater 130 nm
(kit `sky130`, 1.8 V core devices). It seeds the key and nonce generator of a
MACsec engine. Four entropy latches decide once per cycle of a 50 MHz clock,
their decisions are XORed and captured as the raw bit RAW, and a 4-bit von
Neumann post-processor with waiting removes the bias of the raw stream
where its bits are independent.

The latches need no trim, calibration loop or feedback. During equalization
each latch's inverters are closed on themselves, so each gate node stores its
own inverter's trip point. The latch therefore starts its decision near its
own metastable point, and the gate capacitance on each node sets how closely
that starting point follows the mismatch. This mismatch self-compensation is
what brings each latch's residual offset near its input-referred noise.

## Operation

One cycle of CLK (20 ns) holds two non-overlapping phases from the phase
generator `hual_ngen`.

| Phase | Time in the cycle | What the latch does |
|---|---|---|
| PH1 | first half | SE closes each inverter on itself: A sits at the trip point of inverter A, B at that of inverter B |
| gap | 0.33 to 0.85 ns | both switches open; the stored levels are held on the gate nodes |
| PH2 | second half | SX cross-couples the inverters (A to DR, B to DL); the pair regenerates on its bias leg |
| PH2D | 0.37 to 0.92 ns after PH2 | the footer turns on and the resolution detectors are enabled |

(Gap and PH2D delay over every corner, both duties and both supply and
temperature ends: generator bench of run V, extracted.)

A resolution detector on each gate node sets the latch's output SR latch once
that node has fallen to about 0.4 of VDD, so an undecided pair is never
kicked. The detector draws its supply from PH2D, so in equalization it
holds no floating node beside the gate node that could carry the last
decision into the next. Its set or reset line then turns on a PMOS on the
other gate node, which pulls the winning node to VDD. The SR latch holds Q from one decision to the next. The XOR tree
`hual_xor4` combines the four Q outputs, and the flip-flop `hual_dff` takes
the XOR at the end of evaluation (PH2B rising). RAW therefore moves 0.447 to
1.681 ns after the rising edge of CLK (pattern bench, every corner and end,
run V, every block extracted).

The post-processor `hual_vn4w` takes RAW on the falling edge of its clock,
gathers blocks of four bits and maps each block through the tables of the
reference thesis ("Study on Low Energy True Random Number Generator with
Latch-based Core and von Neumann-based Post-Processing for Hardware
Security", section 3.3, Figure 3.8). Blocks of Hamming weight 1 or 3 give two
bits, blocks of weight 0 or 4 give none, and blocks of weight 2 give one bit
and a base-3 waiting flag. Two flags together give three bits, or none for
the pair (2, 2). On an unbiased independent input the exact extraction
efficiency is 15/32 = 0.46875 output bits per input bit.

The XOR tree's first level is two transmission-gate XOR2 gates, each
selected by one latch output and its local inverse, never by Q and QB
together, because a NAND SR latch holds both high for up to 0.2 ns on every
flip. Its second level is a static AOI22 on buffered copies of the two
first-level outputs, not a transmission-gate stage. A transmission-gate
second level selected by a wire and its local inverse conducts through both
gates for one inverter delay after each select edge, and moved a held node
by 12.7% of the supply at ff, 1.95 V, -40 C (run H, extracted, design-log
note 33). A
break-before-make select would cost about 1.5 gate delays on the slow path
against the 1.5 ns delay budget. The static stage holds every node within
6.1% of its rail and delays the tree 1.37 ns at ss (run V, extracted).

## Pins

`hual_core` is the analog macro; `hual_logic` is the logic that follows it:
the health tests `hual_health` and the post-processor `hual_vn4w`.

| Block | Pin | Direction | Description |
|---|---|---|---|
| `hual_core` | VDDES | supply | the four entropy latches, 1.5 to 1.95 V |
| `hual_core` | VDDNG | supply | the phase generator |
| `hual_core` | VDDXOR | supply | the XOR tree |
| `hual_core` | VDDFF | supply | the capture flip-flop |
| `hual_core` | VSS | supply | ground |
| `hual_core` | CLK | input | 50 MHz sampling clock |
| `hual_core` | RAW | output | raw bit, the XOR of the four latches; moves 0.447 to 1.681 ns after CLK rises (run V, extracted) |
| `hual_core` | A0 to A3, B0 to B3 | analog | latch gate nodes, for bench access only; left open in the product |
| `hual_logic` | clk | input | the same clock as CLK |
| `hual_logic` | rst_n | input | asynchronous reset, active low |
| `hual_logic` | raw | input | RAW from `hual_core` |
| `hual_logic` | rct_cutoff[7:0] | input | repetition cutoff, default 57 |
| `hual_logic` | apt_cutoff[10:0] | input | proportion cutoff in a window of 1024, default 859 |
| `hual_logic` | alarm_window[15:0] | input | samples from a first failure in which failures are counted, default 16384 |
| `hual_logic` | alarm_count[3:0] | input | failures within the alarm window that set the alarm, default 6 |
| `hual_logic` | bits[3:0] | output | output word; the valid bits are bits[nbits-1:0], the first bit of the stream in bits[nbits-1], and unused bits are zero |
| `hual_logic` | nbits[2:0] | output | number of valid bits, 1 to 4 while valid is high, 0 otherwise |
| `hual_logic` | valid | output | high for one clock per block that gives bits |
| `hual_logic` | ready | output | high once a whole first window has passed both health tests |
| `hual_logic` | alarm | output | persistent health failure; holds the post-processor until reset |
| `hual_logic` | rct_failures[15:0], apt_failures[15:0] | output | failures of each health test since reset, saturating |

The four supply pins are joined at the macro's boundary. They are separate so
that each block's current can be measured.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.5 | 1.8 | 1.95 | V |
| Temperature | -40 | 27 | 105 | C |
| CLK frequency | | 50 | | MHz |
| CLK duty cycle | 45 | 50 | 55 | % |

The corners are tt (1.8 V, 27 C), ss (1.5 V, -40 C, high resistance and
capacitance) and ff (1.95 V, 105 C, low resistance and capacitance); block
rows also run at both supply and temperature ends of every corner. The rows
hold at these corners. On fast-NMOS, slow-PMOS silicon (fs) at a supply of
1.6 V or less the latches fail to equalize within PH1 and repeat their last
decision, so RAW is constant and the repetition test sets the alarm; at
1.7 V and -40 C their offset sigma exceeds the offset row's 1.2 mV.

## Electrical characteristics

Every figure names its source: extracted (all four analog blocks as drawn,
capacitance extracted by Magic), schematic, or model. All come from run V,
`.ci/run` on a clean clone of commit bd7282f (2026-12-24), which runs the
project's sign-off `signoff run signoff/hual.toml`. Latch figures are at
-40 C where the noise is concerned and at the corner's own temperature
otherwise.

| Parameter | Condition | tt | ss | ff | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Sign pattern errors, 64 cycles | ±1 mV (tt), ±2 mV at both supply and temperature ends | 0 | 0 | 0 | 0 | extracted | met |
| Analog power | 1.8 V, 27 C, 50 MHz, ±1 mV sign pattern | 245.92 uW | | | ≤ 250 uW | extracted | met |
| Power by block, tt | latches, generator, XOR, flip-flop | 173.5, 63.0, 7.2, 2.2 uW | | | | extracted | |
| Latch current in equalization, one latch | mean over PH1 | 29.9 uA | 7.1 uA | 47.9 uA | | extracted | |
| Residual offset sigma, untrimmed | 50 mismatch samples | 1.021 mV | 1.010 mV | 1.186 mV | ≤ 1.2 mV | extracted | met |
| Flip point without mismatch | | 0.053 mV | 0.046 mV | 0.063 mV | ±0.66 mV | extracted | met |
| Input-referred noise, rms (estimate from .noise) | -40 C | 0.624 mV | 0.628 mV | 0.621 mV | ≥ 0.6 mV | extracted | met |
| Gate node capacitance C_A | -40 C | 20.8 fF | 18.7 fF | 20.2 fF | | extracted | |
| Trip point VM, SE resistance | -40 C | 0.876 V, 5.4 kohm | 0.700 V, 77.2 kohm | 0.980 V, 2.7 kohm | | extracted | |
| Resolution time, 0.2 mV to 90% of VDD | ss, 1.5 V, -40 C | 2.51 ns | 5.15 ns | 2.29 ns | ≤ 4 ns at ss | extracted | missed |
| Equalize residual from the previous decision | half the flip point's shift with the last decision | | 0.03 uV | | ≤ 60 uV at ss | extracted | met |
| Equalize residual, worst | every corner, supply and temperature end | | 21.0 uV at 1.5 V, 105 C | | ≤ 60 uV | extracted | met |
| Equalization loop phase margin | | 74.2 deg | 59.0 deg | 76.6 deg | ≥ 45 deg | extracted | met |
| A-B when the output latch is set | 0.2 mV imbalance | 705 mV | 997 mV | 722 mV | ≥ 30 mV | extracted | met |
| Non-overlap gap | 45 and 55% duty, supply and temperature ends | | | | 0.33 to 0.85 ns, within 0.3 to 1.0 ns | extracted | met |
| PH2 to PH2D at the latches | ss, 1.5 V, -40 C | | 0.92 ns | | ≤ 1.0 ns | extracted | met |
| XOR tree delay | supply and temperature ends | | 1.37 ns | | ≤ 1.5 ns | extracted | met |
| Held-node excursion in the XOR tree | 2 mV pattern, supply and temperature ends | | | | 6.08% at worst, ≤ 10% of VDD | extracted | met |
| Capture flip-flop setup, hold | supply and temperature ends | | 0.432 ns, 0.114 ns | | ≤ 0.5 ns, ≤ 0.2 ns | extracted | met |
| CLK to RAW | every corner and end | | | | 0.447 to 1.681 ns | extracted | |
| Median raw XOR bias \|P(1)-1/2\| | 3 groups of 4 latches, 2 samples a corner | 0.043, 0.002 | 0.049, 0.031 | 0.024, 0.059 | ≤ 0.3 | model | met |
| Rms flip point over twice the noise | 12 latches, 2 samples a corner | 0.56, 0.93 | 0.54, 0.73 | 0.59, 1.15 | ≤ 1 | model | missed at ff |
| Post-processed min-entropy per bit | median group | 0.999, 1.000 | 1.000, 1.000 | 0.987, 1.000 | ≥ 0.997 (stretch) | model | missed at ff |
| Resolution time, model against transistors | every latch that resolves within the phase | 6.7%, 1.9% | 6.1%, 11.6% | 6.2%, 1.5% | ≤ 20% | model against extracted | met |
| Post-processor failures against the model's table | every block and flag pair, Figure 3.7 sequence, 2^18 bits | 0 | | | 0 | cocotb on Icarus | met |
| Extraction efficiency, unbiased independent input | 2^18 bits | 0.124% from 15/32 | | | within 1% of 15/32 | cocotb on Icarus | met |
| Unknown outputs after reset | post-processor and health tests | 0 | | | 0 | Icarus | met |

## Curves

The curves below are made by `scripts/plot_datasheet.py` (`make
datasheet-plots`) from run V's `values.csv`, its offset runs and the
waveform that the tres bench writes at ss. All three are of the extracted
latch.

![Residual offset against the raw trip-point difference d](offset_vs_d.png)

The residual offset of each mismatch sample against its raw trip-point
difference d, with the least-squares line of each corner. A slope of 0.14
to 0.18 is the part of d that the compensation leaves; the rest of the
spread, 0.52 to 0.68 mV, does not follow d and is switch charge.

![Residual offset histograms](offset_histogram.png)

The residual offset of the 50 samples of each corner, with a normal curve of
the corner's sigma and the 1.2 mV limit.

![Regeneration at ss](regeneration_ss.png)

|A-B| after a 0.2 mV imbalance at ss, 1.5 V, -40 C, from PH2 rising at the
cell, for a decision against a previous 0 (cycle 3) and against a previous
1 (cycle 5). The footer turns on with PH2D 0.87 ns after PH2, and both
decisions reach 90% of VDD within 5.15 ns of PH2 (tres bench, run V,
extracted), in the 9 ns phase.

![Entropy latch layout](hual_es_layout.png)

The entropy latch, 619.6 um2 (bounding box of the drawn cell, run V): mirror halves about the A/B axis, a compact
core of inverters, switches and compensation capacitors in two rows at the
axis with the latch nodes on short lines between them, supplies and phases
on the outside.

![Phase generator layout](hual_ngen_layout.png)

The phase generator, 268.3 um2 (drawn, run V): the PH1 and PH2 drivers in two rows mirrored
about a shared supply rail, each PH1 column with its PH2 twin in the same
place, and the phase outputs on the right.

![XOR tree layout](hual_xor4_layout.png)

The XOR tree, 300.0 um2 (drawn, run V): transmission gates in the first level, a static
AOI22 in the second.

![Capture flip-flop layout](hual_dff_layout.png)

The capture flip-flop, 60.7 um2 (drawn, run V): one local clock inverter between the
columns on CK and the columns on CKB, so both clock tracks are short.

## Post-processor interface and timing

| Block (x3 first) | Output | Block | Output |
|---|---|---|---|
| 0000, 1111 | none | 0011 | 1, flag 0 |
| 0001 | 00 | 0110 | 1, flag 1 |
| 0010 | 01 | 0101 | 1, flag 2 |
| 0100 | 10 | 1010 | 0, flag 0 |
| 1000 | 11 | 1001 | 0, flag 1 |
| 0111 | 00 | 1100 | 0, flag 2 |
| 1011 | 01 | flag pair (w1, w2) other than (2, 2) | the three bits of 3·w1 + w2 |
| 1110 | 10 | flag pair (2, 2) | none |
| 1101 | 11 | | |

The first bit taken after reset is x3 of the first block. RAW is sampled on
the falling edge of clk, half a period away from its own transitions. A
block's word is registered on the rising edge after its last bit was taken
and is held for one clock with valid high. A block of weight 2 that completes
a flag pair gives its direct bit followed by the pair's three bits, four in
all. The reset is asynchronous and must be released by a register on clk,
after a rising edge, so that the first block starts with the bit taken on
the following falling edge.

The logic, `hual_logic` (post-processor and health tests), goes through
the kit's stock OpenROAD flow on sky130hd with a 20 ns clock (`flow/`, run
by the `flow` bench). RAW is constrained to arrive 0.37 to 1.75 ns after
the rising edge of clk, which holds the least and greatest CLK to RAW of
the pattern bench over every corner and end (0.447 and 1.681 ns, run V).
The health tests' settings are timed as outputs of registers on clk. The
routed design is timed with the flow's extracted RC, one Liberty corner at
a time, with a 5% derate early and late.

| Figure (run V, flow bench) | Slow (ss, 1.44 V, -40 C) | Fast (ff, 1.95 V, -40 C) |
|---|---|---|
| Worst setup slack | 1.10 ns | 5.33 ns |
| Worst hold slack | 0.92 ns | 0.30 ns |
| Total power, the flow's default activity | 348.2 uW | 732.4 uW |

The cell area is 7527 um2 (run V, flow bench). Detailed routing and the antenna check leave no
violation. The slow Liberty is at 1.44 V, the nearest view under the
macro's 1.5 V.

## Health tests

The repetition count and adaptive proportion tests of NIST SP 800-90B
(section 4.4, window 1024) watch RAW ahead of the post-processor, with the
start-up test of section 4.3: `ready` rises at the end of the first window
in which neither test failed, 1024 samples after reset on a healthy source.
A failed test restarts with the next sample and is counted; `alarm` sets
when 6 failures (alarm_count) fall within 16384 samples (alarm_window) of
the first, and holds until reset. While `ready` is low or `alarm` is high
the post-processor takes no bit and drops its partial block.

The default cutoffs hold alpha = 2^-20 per sample for the worst of the
model's 18 groups of four latches, memory included (H = 0.362 bits per
sample, ff, a group whose four latches all lean to 0; run V1 of the design
log, model on the extracted latch, the same model runs as run V's). A part
known to have more entropy may take tighter cutoffs: repetition cutoff
1 + ceil(20 / H), and proportion cutoff the least count whose chance under
Binomial(1024, 2^-H) is at most 2^-20 (`scripts/health_cutoffs.py`). The
settings must be static or come from registers on clk.

| Figure (run V, health bench, cocotb on Icarus) | Default cutoffs |
|---|---|
| Stuck source: first failure, alarm | 57 samples, 342 samples |
| Source biased to P(1) 0.888: first failure, alarm | 1458 samples, 5295 samples |
| P(1) at which a window fails with even odds | 0.838 (computed) |
| Start-up, healthy source; after a stuck run in the first window | 1024 samples; 2048 samples |
| Failures of an unbiased source | 3.5e-10 a second (computed) |
| Failures of the model's worst group | 6.9 a second (computed) |
| False alarms, unbiased source; worst group | 5.5e-77 and 3.9e-15 a second (computed) |
| False alarms, a source failing 2^-20 a sample | 3.7e-10 a second, under one in ten years (computed) |
| Repetition failures at cutoff 9, 300,000 unbiased samples | 594 measured, 587.1 computed |
| Proportion failures at cutoff 522, 300,000 unbiased samples | 77 measured, 84.5 computed |

The rates at the default cutoffs are computed, not measured: a false
failure of a healthy source there is far rarer than the bench can count.
The bench measures the counting at the lowered cutoffs instead.

## Not met

Every row below is measured on every run; each row that is not a stretch
goal stands open in the project's list of open items, with its reason.

- At ss, 1.5 V, -40 C a 0.2 mV decision reaches full level in 5.15 ns
  against 4 ns (run V, extracted). The schematic of the fastest candidate
  reads 3.86 ns (run T of the design log), and the drawn loop's capacitance
  costs more than 1 ns; an earlier PH2D, wider footers or a shorter bias
  leg gain 0.03 to 0.07 ns (design-log note 58).
- The rms flip point of the model's 12 latches is 1.15 times twice their
  noise at ff in sample 2, against 1 (run V, model on the extracted latch),
  where one group's four latches all lean one way. The expected ratio at
  ff, the offset sigma over twice the noise at 105 C, is 0.75, and no
  change tried moved the ff offset by more than 1.5% (design-log note 60).
- The post-processed min-entropy (stretch) is 0.987 per bit at ff in
  sample 1 (model).
- The residual offset sigma (stretch, 0.8 mV) is 1.010 to 1.186 mV at
  every corner.

The noise (0.621 mV at ff, -40 C, against 0.6 mV) and the offset sigma
(1.186 mV at ff against 1.2 mV) are met with little margin, and the analog
power is 245.92 uW against 250 uW (all run V, extracted). The figure is
for the ±1 mV sign pattern. Smaller imbalances, as the latches meet in use,
regenerate for longer and draw more.
