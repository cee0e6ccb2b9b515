* hual_es: auto-zeroed entropy latch of Hual (sky130, 1.8 V core devices)
*
* Per side an inverter (gate A, drain DL; gate B, drain DR) with its own bias
* leg ML and a footer MF on its NMOS source. PH1 closes the equalize switches
* SE (A-DL, B-DR): each inverter self-biases, so A stores the left trip point
* and B the right one, and their difference is the pair's mismatch d. In the
* gap both switch pairs are open and the free drains amplify what A and B hold.
* PH2 closes the cross switches SX (A-DR, B-DL): the pair starts at its own
* metastable point and regenerates on the bias legs' current alone; PH2D, a
* copy of PH2 with a delayed rising edge, then turns on the footers, which
* complete the swing, and (through a local two-inverter delay, PH2E) the
* output NANDs, which set a NAND SR latch. Q = 1: the latch decided for A
* above B. Q, QB stay complementary and hold from one decision to the next.
*
* Sizes are set by three rows of the specification:
* - noise: the gate node total C_A (inverter gates, CG, output NAND, switch
*   ends, wire, the bench's 1 fF) is about 16 fF at -40 C, which leaves the
*   sampled noise near 0.72 mV against the 0.6 mV row;
* - offset: the inverters' gain at the trip point does the compensation, so
*   their channels are long (L = 0.85 um) and their area large enough that d
*   is about 7 mV sigma; the switches are as small as the slow corner allows,
*   since their injection mismatch is not compensated;
* - slow corner (ss, 1.5 V, -40 C): Vtn + |Vtp| of standard devices fills the
*   supply (a standard-threshold PMOS carries 20 nA there), so inverters and
*   switches are low-threshold, at a W/L that gives about 2.5 uA and 54 uS per
*   inverter there; the PMOS is drawn at twice the NMOS area because its
*   threshold mismatch coefficient is twice as large (10.9 against 5.46 mV um).
* PH1B drives only the SE dummies. Junction areas: unshared diffusion
* ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt hual_es VDD VSS PH1 PH1B PH2 PH2B PH2D A B Q QB

* ---- left half: inverter A -> DL
XMPL DL A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ lvt for headroom at ss; twice the NMOS area for its twice larger
*   mismatch; L = 0.85 for gain (the compensation's 2/(A-1) term), W/L for
*   current at ss
XMNL DL A SL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ lvt for headroom; L = 0.85 for gain, 0.85 um2 for a d near 7 mV sigma
XMLL SL VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ always-on bias leg: 5.5 to 5.9 kohm over the corners (no headroom lost
*   at ss), limits the
*   self-bias current at ff and tt; the sides share no node in equalization
XMFL SL PH2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ footer: off during equalization and the first regeneration time
*   constants (PH2D), then pulls the decided side to the rail
XSENL A PH1 DL VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ^ SE: a lone lvt NMOS; it only ever passes the trip point, where it is on
*   at ss; twice minimum width so that equalization settles at ss (about
*   41 kohm there); a PMOS half would add a drain junction and the worst
*   injection mismatch of the cell (the lvt PMOS needs L 0.35 and has twice
*   the threshold mismatch)
XSDL A PH1B A VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ SE dummy, half of SE, on PH1B: takes back most of the charge that SE
*   leaves on A when it opens; without it the drains run 0.14 V off the trip
*   point in the gap at ss and the latch starts far from its metastable point
XSXNL A PH2 DR VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ SX NMOS: minimum lvt, passes the trip point when evaluation starts
XSXPL A PH2B DR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ SX PMOS: minimum standard device, only restores the high level after the
*   decision; a third of the lvt PMOS's injection mismatch
XCGL VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ compensation gate capacitor CG, about 1.7 fF in inversion: lowers CD/C_A
*   while C_A stays within the noise budget (the inverters' own gates now
*   give most of C_A)

* ---- right half: mirror image, inverter B -> DR
XMPR DR B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.85 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ mirror of XMPL
XMNR DR B SR VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ mirror of XMNL
XMLR SR VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ mirror of XMLL
XMFR SR PH2D VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ mirror of XMFL
XSENR B PH1 DR VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ^ mirror of SE left
XSDR B PH1B B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ mirror of the SE dummy left
XSXNR B PH2 DL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSXPR B PH2B DL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ mirror of SX left
XCGR VSS B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ mirror of CG left

* ---- output: NAND2 (A, PH2E) and (B, PH2E) on the gate nodes set a NAND SR
* latch; their inputs add to C_A, not to the drain nodes. Enabled on PH2E, a
* local delayed PH2D, so that they switch on a latch that the footers have
* already resolved: enabled with the footers, their output edges kicked an
* undecided pair by a few mV through their gate-drain capacitance
XONPA SN A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONPD SN PH2E VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONNA SN A ONA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XONND ONA PH2E VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ set NAND: minimum devices, the smallest load on A; A on the outer NMOS
*   so that the series node is not on the latch node
XOPPB RN B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPPD RN PH2E VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPNB RN B ONB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOPND ONB PH2E VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ reset NAND: mirror of the set NAND on B
XSQP1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSQN1 Q SN SQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSQN2 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ SR latch, Q side: minimum NAND2, drives one XOR select pair and wire
XSBP1 QB RN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBN1 QB RN SQB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSBN2 SQB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ SR latch, QB side: mirror of the Q side

* ---- PH2E: PH2D through two slow minimum inverters (L = 0.5 um; 218 ps at
* ff, 268 ps at tt, 504 ps at ss, schematic), local to the cell so that its
* delay tracks the latch
XDE1P PH2DN PH2D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDE1N PH2DN PH2D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ first delay stage: minimum width, long channel for delay at small load
XDE2P PH2E PH2DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDE2N PH2E PH2DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ second delay stage: drives the four NAND enable gates
* ---- estimated wire loads (removed once the cell is drawn)
CWA A VSS 0.4f
* ^ wire load estimate: latch node A to its switches, CG and NAND
CWB B VSS 0.4f
* ^ wire load estimate: latch node B, same route as A
CWDL DL VSS 0.2f
* ^ wire load estimate: drain node DL, short and local
CWDR DR VSS 0.2f
* ^ wire load estimate: drain node DR, short and local
CWQ Q VSS 1f
* ^ wire load estimate: Q to the XOR tree
CWQB QB VSS 1f
* ^ wire load estimate: QB to the XOR tree
.ends hual_es
