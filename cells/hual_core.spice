* hual_core: the Hual macro's analog top, wiring only (sky130).
* CLK (50 MHz) -> hual_ngen -> the phases of four entropy latches (hual_es) and
* of the capture flip-flop (hual_dff, clocked by PH2B, so RAW takes X at the end
* of evaluation); the four complementary latch outputs -> hual_xor4 -> X.
* A0..B3 are the latch nodes, brought out for bench access only; they stay open
* in the product. Not a listed cell: the levels below are (their layouts show).
.subckt hual_core VDD VSS CLK RAW A0 B0 A1 B1 A2 B2 A3 B3
XNGEN VDD VSS CLK PH1 PH1B PH2 PH2B PH2D hual_ngen
XES0 VDD VSS PH1 PH1B PH2 PH2B PH2D A0 B0 Q0 QB0 hual_es
XES1 VDD VSS PH1 PH1B PH2 PH2B PH2D A1 B1 Q1 QB1 hual_es
XES2 VDD VSS PH1 PH1B PH2 PH2B PH2D A2 B2 Q2 QB2 hual_es
XES3 VDD VSS PH1 PH1B PH2 PH2B PH2D A3 B3 Q3 QB3 hual_es
XXOR VDD VSS Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 X hual_xor4
XDFF VDD VSS X PH2B RAW hual_dff
* phase lines run past four latches and the flip-flop
CWPH1 PH1 VSS 2f
* ^ wire load estimate: about 60 um of metal 2 along the latch row
CWPH1B PH1B VSS 2f
* ^ wire load estimate: as PH1
CWPH2 PH2 VSS 2f
* ^ wire load estimate: as PH1
CWPH2B PH2B VSS 2.5f
* ^ wire load estimate: as PH1, plus the branch to the flip-flop
CWPH2D PH2D VSS 2f
* ^ wire load estimate: as PH1
CWX X VSS 0.5f
* ^ wire load estimate: XOR output to the flip-flop, short
.ends hual_core
