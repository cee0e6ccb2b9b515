* hual_ngen: two-phase non-overlapping clock generator for the Hual entropy latches.
*
* CLK high -> PH1 (equalize), CLK low -> PH2 (evaluate). Two NAND2 gates are
* cross-coupled through the loaded phase outputs: NAND2 (PH2) is released only
* once PH1 itself has fallen, and NAND1 (PH1) only once PH2 has fallen, each
* through a short delay chain. The chains use low-threshold devices, whose delay
* moves much less between the ss (1.5 V, -40 C) and ff (1.95 V, 105 C) corners
* than that of standard devices (about 1.5x against 2.7x for a loaded stage), so
* the gap holds 0.3 ns or more at ff and 1.0 ns or less at ss.
*
* Each phase leaves its NAND through a split: the true output through an
* always-on transmission gate and one inverter, the complement through two
* inverters, so PH and PHB cross together (the gate matches the inverter delay).
*
* PH2D = NOR(n2, n2 delayed) = AND(PH2, PH2 delayed): its rising edge follows PH2
* by about 1 ns (long-channel low-threshold inverters); its falling edge leaves
* directly from n2, one stage ahead of PH2's falling edge.
*
* Loads assumed (four latches, the flip-flop and wiring): PH1 10 fF, PH1B 10 fF,
* PH2 10 fF, PH2B 14 fF, PH2D 25 fF. At tt on these loads the rising edges take
* 110 to 190 ps (10 to 90%), the falling edges 85 to 120 ps.
* Devices: sky130 1.8 V, W and L in um (kit scale 1e-6).

.subckt hual_ngen VDD VSS CLK PH1 PH1B PH2 PH2B PH2D

* ---- clock input: ckb leads ck, so the feedback, not the clock, closes each NAND
XMP_IN1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; input inverter, small load on the CLK buffer
XMN_IN1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum width, half the PMOS for a mid-rail trip
XMP_IN2 ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     ; second inverter, drives one NAND input only
XMN_IN2 ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum width

* ---- NAND1: n1 low = PH1 on; f2 (PH2 has fallen) is the late input, next to the output
XMP_A1 n1 ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; pull-up, one PMOS alone turns PH1 off
XMP_B1 n1 f2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; pull-up on the feedback input
XMN_B1 n1 f2 x1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        ; stacked pull-down, twice minimum for the series pair
XMN_A1 x1 ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; stacked pull-down, clock input at the rail side

* ---- NAND2: n2 low = PH2 on; f1 (PH1 has fallen) is the late input
XMP_A2 n2 ckb VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ; pull-up, 1.5x NAND1: n2 also drives the PH2D NOR and delay
XMP_B2 n2 f1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         ; pull-up on the feedback input
XMN_B2 n2 f1 x2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1          ; stacked pull-down, 1.5x NAND1 for the heavier n2
XMN_A2 x2 ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        ; stacked pull-down, clock input at the rail side

* ---- PH1 split: true path through an always-on gate, complement through an inverter
XMN_T1 t1 VDD n1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; always-on gate, its delay matches the inverter of the PH1B path
XMP_T1 t1 VSS n1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; complementary half, passes both edges alike
XMP_D1 PH1 t1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98         ; PH1 driver, 10 fF rising edge near 150 ps
XMN_D1 PH1 t1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78         ; PH1 driver, falling edge matched to the rising one
XMP_U1 u1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; PH1B predriver, sized to match the gate delay
XMN_U1 u1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; PH1B predriver
XMP_E1 PH1B u1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98        ; PH1B driver, same load as PH1
XMN_E1 PH1B u1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        ; PH1B driver

* ---- PH2 split
XMN_T2 t2 VDD n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; always-on gate, its delay matches the inverter of the PH2B path
XMP_T2 t2 VSS n2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; complementary half
XMP_D2 PH2 t2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98         ; PH2 driver, 10 fF
XMN_D2 PH2 t2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78         ; PH2 driver
XMP_U2 u2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; PH2B predriver
XMN_U2 u2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; PH2B predriver
XMP_E2 PH2B u2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98        ; PH2B driver, 14 fF (flip-flop clock as well)
XMN_E2 PH2B u2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98        ; PH2B driver

* ---- feedback PH1 -> f1 (f1 high once PH1 is low): sense inverter, then two low-threshold stages
XMP_G1 g1a PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum sense inverter, light load on PH1
XMN_G1 g1a PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum sense inverter
XMP_H1 g1b g1a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low-threshold delay, shallow corner spread
XMN_H1 g1b g1a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low-threshold delay, minimum width of the model
XMP_K1 f1 g1b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; low-threshold delay
XMN_K1 f1 g1b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; low-threshold delay

* ---- feedback PH2 -> f2: longer than f1, since NAND1's light n1 is faster than n2
XMP_G2 g2a PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum sense inverter, light load on PH2
XMN_G2 g2a PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; minimum sense inverter
XMP_H2 g2b g2a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; low-threshold delay, L evens gap21 with gap12
XMN_H2 g2b g2a VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; low-threshold delay
XMP_K2 f2 g2b VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; low-threshold delay
XMN_K2 f2 g2b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; low-threshold delay

* ---- PH2D delay: n2 -> dn (n2 delayed, same sense); the edge that matters is dn falling
XMP_P1 d1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum buffer, light load on n2
XMN_P1 d1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; minimum buffer
XMP_P2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long low-threshold stage, about 0.4 ns at tt, shallow corner spread
XMN_P2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long low-threshold stage, falling edge sets the delay
XMP_P3 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long low-threshold stage, rising edge sets the delay
XMN_P3 d3 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; long low-threshold stage
XMP_P4 dn d3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; restores a sharp edge for the NOR input
XMN_P4 dn d3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; restores a sharp edge

* ---- PH2D = NOR(n2, dn): rises when both are low, falls as soon as n2 rises
XMP_R1 r1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; series pull-up, stacked pair for 25 fF, rising edge under 200 ps at tt
XMP_R2 PH2D dn r1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; series pull-up, late input next to the output
XMN_R1 PH2D n2 VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58        ; pull-down, wide so that PH2D falls ahead of PH2 with 25 fF
XMN_R2 PH2D dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     ; holds PH2D low while the delayed copy is high

* ---- wire loads
Cw_ckb ckb VSS 0.3f ; wire load estimate
Cw_ck ck VSS 0.3f ; wire load estimate
Cw_n1 n1 VSS 0.5f ; wire load estimate
Cw_n2 n2 VSS 0.8f ; wire load estimate
Cw_t1 t1 VSS 0.2f ; wire load estimate
Cw_t2 t2 VSS 0.2f ; wire load estimate
Cw_u1 u1 VSS 0.2f ; wire load estimate
Cw_u2 u2 VSS 0.2f ; wire load estimate
Cw_f1 f1 VSS 0.5f ; wire load estimate
Cw_f2 f2 VSS 0.5f ; wire load estimate
Cw_g1b g1b VSS 0.2f ; wire load estimate
Cw_g2b g2b VSS 0.2f ; wire load estimate
Cw_d1 d1 VSS 0.2f ; wire load estimate
Cw_d2 d2 VSS 0.2f ; wire load estimate
Cw_d3 d3 VSS 0.2f ; wire load estimate
Cw_dn dn VSS 0.3f ; wire load estimate

.ends hual_ngen
