* hual_xor4: four-input XOR, X = Q0 ^ Q1 ^ Q2 ^ Q3.
* Two levels of transmission-gate XOR2 with restoring inverters. Every input
* pair (Qi, QBi) is complementary and driven (NAND SR latch outputs), so each
* mux node has exactly one transmission gate on at a time and no input driver
* meets another pair's driver.
*
* Level 1, pair (Q0,Q1) (pair (Q2,Q3) is the same):
*   Y01  = Q0 ? QB1 : Q1   (XOR)   -> inverter -> AB = XNOR(Q0,Q1)
*   YB01 = Q0 ? Q1  : QB1  (XNOR)  -> inverter -> A  = XOR(Q0,Q1)
* Level 2, selected by the driven pair (A, AB), passing (B, BB):
*   ZB   = A ? B : BB      (XNOR(A,B)) -> inverter -> X = A ^ B
* Transmission gates: one NMOS and one PMOS, both minimum width; a pass gate
* carries both edges through the pair, so the PMOS is not doubled.
* Inverters: PMOS twice the NMOS width for balanced edges.
* Diffusions are drawn unshared (ad = as = 0.29*W, pd = ps = 2*(W+0.29)).

.subckt hual_xor4 VDD VSS Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 X

* ---------------------------------------------------------------- level 1, Q0 ^ Q1
* Y01 mux: Q1 when Q0 = 0, QB1 when Q0 = 1
XM1 Y01 QB0 Q1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width: only a few fF to move per 20 ns cycle
XM2 Y01 Q0 Q1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width: shares the edge with its NMOS, keeps the latch NAND load small
XM3 Y01 Q0 QB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, same as XM1
XM4 Y01 QB0 QB1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM2
* YB01 mux: QB1 when Q0 = 0, Q1 when Q0 = 1
XM5 YB01 QB0 QB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, mirror of XM1
XM6 YB01 Q0 QB1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, mirror of XM2
XM7 YB01 Q0 Q1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, mirror of XM3
XM8 YB01 QB0 Q1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, mirror of XM4
* restoring inverters: A = XOR(Q0,Q1), AB = XNOR(Q0,Q1)
XM9 A YB01 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter n, minimum width: drives four level-2 terminals only
XM10 A YB01 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter p, twice the NMOS for balanced edges
XM11 AB Y01 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter n, minimum width, same as XM9
XM12 AB Y01 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter p, same as XM10

* ---------------------------------------------------------------- level 1, Q2 ^ Q3
* Y23 mux: Q3 when Q2 = 0, QB3 when Q2 = 1
XM13 Y23 QB2 Q3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, same as XM1
XM14 Y23 Q2 Q3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM2
XM15 Y23 Q2 QB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, same as XM3
XM16 Y23 QB2 QB3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM4
* YB23 mux: QB3 when Q2 = 0, Q3 when Q2 = 1
XM17 YB23 QB2 QB3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, same as XM5
XM18 YB23 Q2 QB3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM6
XM19 YB23 Q2 Q3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, same as XM7
XM20 YB23 QB2 Q3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM8
* restoring inverters: B = XOR(Q2,Q3), BB = XNOR(Q2,Q3)
XM21 B YB23 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter n, minimum width, same as XM9
XM22 B YB23 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter p, same as XM10
XM23 BB Y23 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter n, minimum width, same as XM9
XM24 BB Y23 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter p, same as XM10

* ---------------------------------------------------------------- level 2, A ^ B
* ZB mux: BB when A = 0, B when A = 1 (XNOR); only the XNOR is built, X needs no complement
XM25 ZB AB BB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width: moves one inverter gate and wire
XM26 ZB A BB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM2
XM27 ZB A B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG n, minimum width, same as XM25
XM28 ZB AB B VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG p, minimum width, same as XM26
* output inverter: X = XOR of all four, strong CMOS into the capture flip-flop
XM29 X ZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output n, minimum width: 3 fF load is met with margin at ss
XM30 X ZB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output p, twice the NMOS for balanced edges into the flip-flop

* ---------------------------------------------------------------- wire loads
Cw_y01 Y01 VSS 0.2f ; wire load estimate
Cw_yb01 YB01 VSS 0.2f ; wire load estimate
Cw_y23 Y23 VSS 0.2f ; wire load estimate
Cw_yb23 YB23 VSS 0.2f ; wire load estimate
Cw_a A VSS 0.3f ; wire load estimate
Cw_ab AB VSS 0.3f ; wire load estimate
Cw_b B VSS 0.3f ; wire load estimate
Cw_bb BB VSS 0.3f ; wire load estimate
Cw_zb ZB VSS 0.2f ; wire load estimate

.ends hual_xor4
