.subckt hual_ngen VDD VSS CLK PH1 PH1B PH2 PH2B PH2D

* clock input; ck rising is on no timed path (n1 waits for f2), so IN2's PMOS
* is minimum
XMP_IN1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_IN1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_IN2 ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_IN2 ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand1, n1 low is PH1 on
* the feedback input f2 sits next to the output, so the clock input is never
* the one that closes the gate; n1 rises from ck alone (f2 falls only after
* PH2 rises), so the f2 PMOS is minimum and the ck PMOS sets CLK falling to
* PH1 falling against CLK rising to PH2 falling, which shares the phase widths
XMP_A1 n1 ck VDD VDD sky130_fd_pr__pfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP_B1 n1 f2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_B1 n1 f2 x1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_A1 x1 ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand2, n2 low is PH2 on; n2 rises from ckb alone, so the f1 PMOS is minimum
XMP_A2 n2 ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.74 L=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XMP_B2 n2 f1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_B2 n2 f1 x2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_A2 x2 ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PH1 and PH1B drivers
* the always-on gate on the true path matches the extra inverter of the
* complement, so PH1 and PH1B cross together; gate and predriver are scaled
* down together, which keeps the crossing
XMN_T1 t1 VDD n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_T1 t1 VSS n1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_D1 PH1 t1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMN_D1 PH1 t1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP_U1 u1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_U1 u1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_E1 PH1B u1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMN_E1 PH1B u1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

* PH2 and PH2B drivers
XMN_T2 t2 VDD n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_T2 t2 VSS n2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_D2 PH2 t2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMN_D2 PH2 t2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMP_U2 u2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_U2 u2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP_E2 PH2B u2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMN_E2 PH2B u2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.15 L=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88

* feedback, f1 high once PH1 is low
* only g1a rising, g1b falling and f1 rising time the gap: the delay sits in
* the low-threshold NMOS of H1 and PMOS of K1, and the devices of the other
* edges are minimum standard ones, so that g1a and g1b carry little gate
XMP_G1 g1a PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_G1 g1a PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_H1 g1b g1a VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_H1 g1b g1a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.76 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_K1 f1 g1b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ H1 and K1 shorter (1.3 and 0.6 um before): the drawn cell puts about
*   2 fF of wiring on f1 and n2, against 0.5 fF estimated, and on the first
*   drawing the gap at ss, 1.5 V, 105 C had grown to 1.29 ns
XMN_K1 f1 g1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback, f2 high once PH2 is low
* as f1; g2b rising also starts PH2D, so H2's PMOS is a low-threshold delay
* device too, and H2's NMOS is shorter than H1's for the load of the PH2D gate.
* g2a falling is on the PH2D edge, so G2's NMOS is wider than G1's
XMP_G2 g2a PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_G2 g2a PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP_H2 g2b g2a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_H2 g2b g2a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_K2 f2 g2b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ H2 and K2 shorter (0.5, 0.72 and 0.65 um before) and G2's NMOS at
*   0.6 um for the drawn cell's wiring on g2b and y (about 2 fF each): on
*   the first drawing PH2 to PH2D at ss, 1.5 V, -40 C had grown to 1.22 ns
XMN_K2 f2 g2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PH2D = AND(ckb, g2b), a small NAND and one inverter in place of a NOR
* with a stacked PMOS: it rises once the feedback has seen PH2 high (g2b),
* so always after PH2, and falls two stages after ckb, as PH2 does through
* n2 and the always-on gate, so no later than PH2; g2b's PMOS here is on no
* timed edge
XMP_Y1 y ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_Y2 y g2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_Y2 y g2b yx VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMN_Y1 yx ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMP_R PH2D y VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMN_R PH2D y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hual_ngen
