.subckt hual_xor4 VDD VSS Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 X
* Each first-level transmission gate is selected by one latch output on its
* PMOS and that wire's local inverse on its NMOS, so it conducts only while
* that wire is low. A NAND SR latch never has both outputs low and passes
* through (1,1) on every flip, which turns both gates of a mux off, so every
* mux breaks before it makes. The second level is static. Latch outputs
* reach gates only, never a pass terminal.

* select, Q0 and QB0
XSB0N SEL0B Q0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: a heavier latch output lengthens the (1,1) overlap, which every mux waits out
XSB0P SEL0B Q0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos
XS0N SEL0 QB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XSB0N
XS0P SEL0 QB0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos

* data, Q1 and QB1
XN1N N1 Q1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the smallest load on the latch
XN1P N1 Q1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos
XP1N P1 QB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XN1N
XP1P P1 QB1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos
XD1N D1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x: refills M01 when the select flips, keeps D1 near its rail
XD1P D1 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 2x nmos
XDB1N D1B P1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XD1N
XDB1P D1B P1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 2x nmos

* M01 = Q0 ^ Q1: D1 while Q0 is low, D1B while QB0 is low
XT0AN M01 SEL0B D1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, small charge to share with D1
XT0AP M01 Q0 D1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XT0BN M01 SEL0 D1B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XT0BP M01 QB0 D1B VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* select, Q2 and QB2
XSB2N SEL2B Q2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XSB0N
XSB2P SEL2B Q2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos
XS2N SEL2 QB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XSB0N
XS2P SEL2 QB2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos

* data, Q3 and QB3
XN3N N3 Q3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XN1N
XN3P N3 Q3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos
XP3N P3 QB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XN1N
XP3P P3 QB3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x nmos
XD3N D3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XD1N
XD3P D3 N3 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 2x nmos
XDB3N D3B P3 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; as XD1N
XDB3P D3B P3 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 2x nmos

* M23 = Q2 ^ Q3
XT2AN M23 SEL2B D3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XT0AN
XT2AP M23 Q2 D3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XT2BN M23 SEL2 D3B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XT2BP M23 QB2 D3B VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* second level: a static AOI22, so no pass device can join a held node to
* its inverse while A/AB or N23/B overlap
XAN A M01 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x nmos, a low trip point for the slow rising M01
XAP A M01 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; equal to nmos, for the low trip point
XABN AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x
XABP AB A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x nmos
XN23N N23 M23 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as XAN
XN23P N23 M23 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as XAP
XBN B N23 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XABN
XBP B N23 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x nmos

* X = !(AB*B + A*N23) = M01 ^ M23
* a rising M01 or M23 is the slow edge: X then rises through the pmos of A or
* N23, placed next to X so that XP is already high, or falls through the
* wider AB*B stack
XXABN X AB XN1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x, two in series: the slow falling edges
XXBN XN1 B VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as XXABN
XXAN X A XN2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, two in series
XXN23N XN2 N23 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XXAN
XXABP XP AB VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; 6x, two in series: slow rise at ss, -40 C
XXBP XP B VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; as XXABP
XXAP X A XP VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; as XXABP
XXN23P X N23 XP VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; as XXABP
.ends hual_xor4
