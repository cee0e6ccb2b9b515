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
| gap | 0.33 to 0.86 ns | both switches open; the stored levels are held on the gate nodes |
| PH2 | second half | SX cross-couples the inverters (A to DR, B to DL); the pair regenerates on its bias leg |
| PH2D | 0.32 to 0.84 ns after PH2 | the footer turns on and the resolution detectors are enabled |

A resolution detector on each gate node sets the latch's output SR latch once
that node has fallen to about 0.4 of VDD, so an undecided pair is never
kicked. The SR latch holds Q from one decision to the next. The XOR tree
`hual_xor4` combines the four Q outputs, and the flip-flop `hual_dff` takes
the XOR at the end of evaluation (PH2B rising). RAW therefore moves 0.375 to
1.123 ns after the rising edge of CLK (pattern bench, every corner and end,
run I, extracted latch and XOR).

The post-processor `hual_vn4w` takes RAW on the falling edge of its clock,
gathers blocks of four bits and maps each block through the tables of the
reference thesis ("Study on Low Energy True Random Number Generator with
Latch-based Core and von Neumann-based Post-Processing for Hardware
Security", section 3.3, Figure 3.8). Blocks of Hamming weight 1 or 3 give two
bits, blocks of weight 0 or 4 give none, and blocks of weight 2 give one bit
and a base-3 waiting flag. Two flags together give three bits, or none for
the pair (2, 2). On an unbiased independent input the exact extraction
efficiency is 15/32 = 0.46875 output bits per input bit.

## Pins

`hual_core` is the analog macro; `hual_vn4w` is the logic that follows it.

| Block | Pin | Direction | Description |
|---|---|---|---|
| `hual_core` | VDDES | supply | the four entropy latches, 1.5 to 1.95 V |
| `hual_core` | VDDNG | supply | the phase generator |
| `hual_core` | VDDXOR | supply | the XOR tree |
| `hual_core` | VDDFF | supply | the capture flip-flop |
| `hual_core` | VSS | supply | ground |
| `hual_core` | CLK | input | 50 MHz sampling clock |
| `hual_core` | RAW | output | raw bit, the XOR of the four latches; moves 0.375 to 1.123 ns after CLK rises (run I, extracted) |
| `hual_core` | A0 to A3, B0 to B3 | analog | latch gate nodes, for bench access only; left open in the product |
| `hual_vn4w` | clk | input | the same clock as CLK |
| `hual_vn4w` | rst_n | input | asynchronous reset, active low |
| `hual_vn4w` | raw | input | RAW from `hual_core` |
| `hual_vn4w` | bits[3:0] | output | output word; the valid bits are bits[nbits-1:0], the first bit of the stream in bits[nbits-1], and unused bits are zero |
| `hual_vn4w` | nbits[2:0] | output | number of valid bits, 1 to 4 while valid is high, 0 otherwise |
| `hual_vn4w` | valid | output | high for one clock per block that gives bits |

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
rows also run at both supply and temperature ends of every corner.

## Electrical characteristics

Every figure names its source: extracted (the latch and the XOR tree as drawn,
capacitance extracted by Magic, with the generator and the flip-flop as
schematics), schematic, or model. All come from run I, the project's
sign-off run `signoff run signoff/hual.toml` of 2026-12-23. Latch figures
are at -40 C where the noise is concerned and at the corner's own
temperature otherwise.

| Parameter | Condition | tt | ss | ff | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Sign pattern errors, 64 cycles | ±1 mV (tt), ±2 mV at both supply and temperature ends | 0 | 0 | 0 | 0 | extracted | met |
| Analog power | 1.8 V, 27 C, 50 MHz | 239.6 uW | | | ≤ 250 uW | extracted | met |
| Supply current, all four pins | tt, 1.8 V, 27 C; ss, 1.5 V, -40 C; ff, 1.95 V, 105 C | 133 uA | 64 uA | 193 uA (the greatest of every corner and end) | | extracted | |
| Supply current by pin, tt | VDDES, VDDNG, VDDXOR, VDDFF | 103, 25.0, 3.9, 1.2 uA | | | | extracted | |
| Latch current in equalization, one latch | mean over PH1 | 30.6 uA | 6.4 uA | 50.2 uA | | extracted | |
| Residual offset sigma, untrimmed | 50 mismatch samples | 1.27 mV | 1.21 mV | 1.45 mV | ≤ 1.2 mV | extracted | missed |
| Flip point without mismatch | | 0.03 mV | 0.01 mV | 0.07 mV | ±0.66 mV | extracted | met |
| Input-referred noise, rms (estimate from .noise) | -40 C | 0.604 mV | 0.615 mV | 0.603 mV | ≥ 0.6 mV | extracted | met |
| Gate node capacitance C_A | -40 C | 23.2 fF | 20.4 fF | 23.1 fF |
| Trip point VM, SE resistance | -40 C | 0.868 V, 3.7 kohm | 0.697 V, 45.5 kohm | 0.968 V, 2.0 kohm | | extracted | | | extracted | |
| Resolution time, 0.2 mV to 90% of VDD | | 3.13 ns | 6.69 ns | 2.88 ns | ≤ 4 ns at ss | extracted | missed at ss |
| Equalize residual from the previous decision | | | 45.8 uV | | ≤ 60 uV at ss | extracted | met |
| Equalization loop phase margin | | 74.7 deg | 60.3 deg | 76.7 deg | ≥ 45 deg | extracted | met |
| A-B when the output latch is set | 0.2 mV imbalance | 815 mV | 1217 mV | 790 mV | ≥ 30 mV | extracted | met |
| Non-overlap gap | 45 and 55% duty, supply and temperature ends | | | | 0.33 to 0.86 ns, within 0.3 to 1.0 ns | schematic | met |
| PH2 to PH2D at the latches | ss, 1.5 V, -40 C | | 0.83 ns | | ≤ 1.0 ns | schematic | met |
| XOR tree delay | supply and temperature ends | | 1.34 ns | | ≤ 1.5 ns | extracted | met |
| Held-node excursion in the XOR tree | 2 mV pattern, supply and temperature ends | 5.86% (1.95 V, -40 C) | 5.87% (1.95 V, -40 C) | 5.79% (1.95 V, -40 C) | ≤ 10% of VDD | extracted | met |
| Capture flip-flop setup, hold | supply and temperature ends | | 0.040 ns, 0.096 ns | | ≤ 0.5 ns, ≤ 0.2 ns | schematic | met |
| CLK to RAW | every corner and end | | | | 0.375 to 1.123 ns | extracted | |
| Median raw XOR bias \|P(1)-1/2\| | 3 groups of 4 latches, 2 samples a corner | 0.033, 0.078 | 0.041, 0.174 | 0.040, 0.051 | ≤ 0.3 | model | met |
| Rms flip point over twice the noise | 12 latches, 2 samples a corner | 0.97, 0.90 | 1.03, 0.93 | 0.97, 0.92 | ≤ 1 | model | missed at ss |
| Noise at the corner's temperature (.noise) | | 0.69 mV | 0.62 to 0.63 mV | 0.77 mV | | model's run | |
| Memory of Q's flip point after a 1 and a 0 | median over 12 latches | 0 (within one 78 uV step) | 0.21, 0.20 mV | 0 (within one 78 uV step) | | model's run | |
| Post-processed min-entropy per bit | median group | 0.980, 0.973 | 0.937, 0.866 | 1.000, 1.000 | ≥ 0.997 (stretch) | model | missed at tt and ss |
| Resolution time, model against transistors | every latch that resolves within the phase | 2.1%, 2.4% | 18.3%, 10.5% | 6.1%, 2.8% | ≤ 20% | model against extracted | met |
| Post-processor failures against the model's table | every block and flag pair, Figure 3.7 sequence, 2^18 bits | 0 | | | 0 | cocotb on Icarus | met |
| Extraction efficiency, unbiased independent input | 2^18 bits | 0.46817 (0.124% from 15/32) | | | within 1% of 15/32 | cocotb on Icarus | met |
| Unknown outputs after reset | | 0 | | | 0 | Icarus | met |

## Curves

The curves below are made by `benches/plot_datasheet.py` (`make
datasheet-plots`) from run I's `values.csv`, its offset runs and the
waveform that the tres bench writes at ss. All three are of the extracted
latch.

![Residual offset against the raw trip-point difference d](offset_vs_d.png)

The residual offset of each mismatch sample against its raw trip-point
difference d, with the least-squares line of each corner. A slope of 0.20
to 0.22 is the part of d that the compensation leaves; the rest of the
spread does not follow d.

![Residual offset histograms](offset_histogram.png)

The residual offset of the 50 samples of each corner, with a normal curve of
the corner's sigma and the 1.2 mV limit.

![Regeneration at ss](regeneration_ss.png)

|A-B| after a 0.2 mV imbalance at ss, 1.5 V, -40 C, from PH2 rising at the
cell, for a decision against a previous 0 (cycle 3) and against a previous
1 (cycle 5). The footer turns on with PH2D 0.85 ns after PH2, and both
decisions reach 90% of VDD within 6.69 ns of PH2 (tres bench), in the
9 ns phase.

![Entropy latch layout](hual_es_layout.png)

The entropy latch, 621.6 um2: mirror halves about the A/B axis, supplies
and phases on the outside.

![XOR tree layout](hual_xor4_layout.png)

The XOR tree, 300.0 um2: transmission gates in the first level, a static
AOI22 in the second.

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

The post-processor goes through the kit's stock OpenROAD flow on sky130hd
with a 20 ns clock (`flow/`, run by the `flow` bench). RAW is constrained
to arrive 0.37 to 1.22 ns after the rising edge of clk, which holds the
least and greatest CLK to RAW of the pattern bench over every corner and
end (0.375 and 1.123 ns, run I). The
routed design is timed with the flow's extracted RC, one Liberty corner at
a time, with a 5% derate early and late.

| Figure (run I, flow bench, with RAW's earliest arrival still at 0.42 ns) | Slow (ss, 1.44 V, -40 C) | Fast (ff, 1.95 V, -40 C) |
|---|---|---|
| Worst setup slack | 2.02 ns | 4.46 ns |
| Worst hold slack | 1.30 ns | 0.26 ns |

Detailed routing and the antenna check leave no violation. The slow
Liberty is at 1.44 V, the nearest view under the macro's 1.5 V.

## Not met

Every row below is measured on every run and stands open in the project's
list of open items, with its reason.

- Residual offset sigma is 1.27 / 1.21 / 1.45 mV at tt / ss / ff against
  1.2 mV, and the model's form of the main figure (rms flip point against
  twice the noise) is 1.03 in one sample at ss against 1. On the schematic
  with minimum SX the sigma is 1.00 / 0.76 / 1.16 mV. The drawn drain
  nodes carry 4.3 to 4.4 fF of wiring, which doubles the part of d that
  the compensation leaves, so the next step is the latch's layout.
- At ss, 1.5 V, -40 C a 0.2 mV decision reaches full level in 6.69 ns
  against 4 ns (4.36 ns on the schematic). The regeneration time constant
  there is 0.64 to 0.66 ns. Latches with more current at ss decide in 4.4
  to 4.7 ns but lose the noise row, the offset at ff or the power.
- The post-processed min-entropy (stretch) is 0.87 to 0.94 per bit at ss
  and 0.97 to 0.98 at tt.

The noise (0.603 mV at ff, -40 C, against 0.6 mV) is met with little
margin. The analog power is 239.6 uW against 250 uW.
