.subckt hual_ngen VDD VSS CLK PH1 PH1B PH2 PH2B PH2D

* clock input
XMP_IN1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_IN1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_IN2 ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_IN2 ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand1, n1 low is PH1 on
* the feedback input f2 sits next to the output, so the clock input is never
* the one that closes the gate
XMP_A1 n1 ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_B1 n1 f2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_B1 n1 f2 x1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_A1 x1 ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nand2, n2 low is PH2 on
XMP_A2 n2 ckb VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_B2 n2 f1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_B2 n2 f1 x2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_A2 x2 ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* PH1 and PH1B drivers
* the always-on gate on the true path matches the extra inverter of the
* complement, so PH1 and PH1B cross together
XMN_T1 t1 VDD n1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_T1 t1 VSS n1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_D1 PH1 t1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMN_D1 PH1 t1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP_U1 u1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_U1 u1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMP_E1 PH1B u1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMN_E1 PH1B u1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

* PH2 and PH2B drivers
XMN_T2 t2 VDD n2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP_T2 t2 VSS n2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP_D2 PH2 t2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMN_D2 PH2 t2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMP_U2 u2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN_U2 u2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMP_E2 PH2B u2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMN_E2 PH2B u2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.15 L=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88

* feedback, f1 high once PH1 is low
* low-threshold delay stages, whose delay moves less from ss to ff than that
* of standard devices, so the gap stays inside its window
XMP_G1 g1a PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_G1 g1a PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_H1 g1b g1a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_H1 g1b g1a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_K1 f1 g1b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_K1 f1 g1b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback, f2 high once PH2 is low
* longer than f1 because n1 is lighter than n2
XMP_G2 g2a PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_G2 g2a PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_H2 g2b g2a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_H2 g2b g2a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_K2 f2 g2b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_K2 f2 g2b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PH2D delay, dn is n2 delayed
XMP_P1 d1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_P1 d1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_P2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_P2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_P3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN_P3 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_P4 dn d3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_P4 dn d3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PH2D = NOR(n2, dn)
* rises once dn is low, falls straight from n2, one stage ahead of PH2
XMP_R1 r1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=6.2 L=0.15 ad=1.798 as=1.798 pd=13 ps=13
XMP_R2 PH2D dn r1 VDD sky130_fd_pr__pfet_01v8 W=6.2 L=0.15 ad=1.798 as=1.798 pd=13 ps=13
XMN_R1 PH2D n2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.9 L=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMN_R2 PH2D dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cw_ckb ckb VSS 0.3f
Cw_ck ck VSS 0.3f
Cw_n1 n1 VSS 0.5f
Cw_n2 n2 VSS 0.8f
Cw_t1 t1 VSS 0.2f
Cw_t2 t2 VSS 0.2f
Cw_u1 u1 VSS 0.2f
Cw_u2 u2 VSS 0.2f
Cw_f1 f1 VSS 0.5f
Cw_f2 f2 VSS 0.5f
Cw_g1b g1b VSS 0.2f
Cw_g2b g2b VSS 0.2f
Cw_d1 d1 VSS 0.2f
Cw_d2 d2 VSS 0.2f
Cw_d3 d3 VSS 0.2f
Cw_dn dn VSS 0.3f

.ends hual_ngen
