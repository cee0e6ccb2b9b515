.subckt hual_es VDD VSS PH1 PH1B PH2 PH2B PH2D A B Q QB
* Q = 1 when the latch decided for A above B; Q and QB hold from one decision to the next

* left half: inverter A -> DL
XMPL DL A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.4 L=0.9 ad=0.348 as=0.696 pd=2.69 ps=5.38
* ^ lvt for headroom at ss; twice the NMOS area for its twice larger mismatch
*   coefficient; long for gain; drain shared between two fingers
XMNL DL A SL VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.9 ad=0.174 as=0.348 pd=1.49 ps=2.98
* ^ 1.08 um2 sets d near 6.5 mV sigma and most of C_A; W/L for 3 uA at ss
XMLL SL VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ bias leg, about 8 kohm: caps the self-bias current, and so the power, at
*   tt and ff; it pays for the pull-ups' set and reset wiring
XMFL SL PH2D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ footer, lvt: the kit scales the standard device's threshold mismatch
*   2.4 times at this size
XSENL A PH1 DL VSS sky130_fd_pr__nfet_01v8_lvt W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* ^ SE: lone lvt NMOS, it only passes the trip point. Its threshold-dependent
*   channel charge is most of the offset that does not follow d: at 0.84 um
*   the offset read 1.35 mV at ff, and at 0.42 um that part falls but the
*   slope on d rises as much
XSDL PH1B A PH1B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ SE dummy, gate on A and both ends on PH1B. Without it the common-mode
*   charge that SE leaves runs the free drains off in the gap at ss. Turned
*   round so that its channel empties while PH1B is still low, ahead of PH1's
*   50% fall, where the benches land their step. Not a standard device: the
*   kit scales that threshold mismatch about four times at minimum size
XSXNL A PH2 DR VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
* ^ SX NMOS 1.26 um: it sits near its threshold at the ss trip point and is
*   in the regeneration loop
XSXPL A PH2DB DR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* ^ SX PMOS at minimum, closed with the footer (PH2DB) so that its channel
*   charge lands on a pair that has already grown; XRPL restores the high level
XCGL VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ compensation gate capacitor near minimum: the inverters' own gates and the
*   wiring give most of C_A, and more would take the extracted noise under 0.6 mV

* right half, mirror of the left: inverter B -> DR
XMPR DR B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.4 L=0.9 ad=0.348 as=0.696 pd=2.69 ps=5.38
XMNR DR B SR VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.9 ad=0.174 as=0.348 pd=1.49 ps=2.98
XMLR SR VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.75 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFR SR PH2D VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENR B PH1 DR VSS sky130_fd_pr__nfet_01v8_lvt W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XSDR PH1B B PH1B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSXNR B PH2 DL VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XSXPR B PH2DB DL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XCGR VSS B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* resolution detectors, ALOW high once A has fallen in evaluation
* The SR latch is set only once a gate node has fallen to about 0.4 of
* VDD, so its edges never reach an undecided pair. PH2D and PH2DB hold
* the detectors off, and without current, in equalization.
XDAP1 ALOW A PH2D VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ supplied from PH2D, so that no node beside A floats in equalization:
*   a stacked PMOS's middle node would recharge there at a pace set by the
*   last decision and move A through this gate
XDAN1 ALOW A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ lvt pull-down for the low trip point; minimum width, to take back the
*   gate-node capacitance that the wider SX added
XDAN2 ALOW PH2DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBP1 BLOW B PH2D VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDBN1 BLOW B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDBN2 BLOW PH2DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPBP PH2DB PH2D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBN PH2DB PH2D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set and reset, active low
* The output latch, the NMOS that assert set and reset, and the PH2DB PMOS
* drive 5 to 14 fF of wire across the cell, so they are twice minimum.
XSNP SN BLOW VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNN SN BLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRNP RN ALOW VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNN RN ALOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up of the winning node
* SX passes the last 0.3 V to the rail slowly at ss, so the node that won is
* pulled up once the other node's detector has tripped.
XRPL A SN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRPR B RN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NAND SR latch
XSQP1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQN1 Q SN SQ VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQN2 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBP1 QB RN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN1 QB RN SQB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSBN2 SQB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends hual_es
