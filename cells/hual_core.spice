* hual_core: the Hual macro's analog top, wiring only (sky130).
* CLK (50 MHz) -> hual_ngen -> the phases of four entropy latches (hual_es) and
* of the capture flip-flop (hual_dff, clocked by PH2B, so RAW takes X at the end
* of evaluation); the four complementary latch outputs -> hual_xor4 -> X.
* A0..B3 are the latch nodes, brought out for bench access only; they stay open
* in the product. Not a listed cell: the levels below are (their layouts show).
* Each block has a supply pin of its own (VDDES the four latches, VDDNG the
* generator, VDDXOR the XOR tree, VDDFF the flip-flop), so that its current
* can be measured; they are joined at the macro's boundary.
.subckt hual_core VDDES VDDNG VDDXOR VDDFF VSS CLK RAW A0 B0 A1 B1 A2 B2 A3 B3
XNGEN VDDNG VSS CLK PH1 PH1B PH2 PH2B PH2D hual_ngen
XES0 VDDES VSS PH1 PH1B PH2 PH2B PH2D A0 B0 Q0 QB0 hual_es
XES1 VDDES VSS PH1 PH1B PH2 PH2B PH2D A1 B1 Q1 QB1 hual_es
XES2 VDDES VSS PH1 PH1B PH2 PH2B PH2D A2 B2 Q2 QB2 hual_es
XES3 VDDES VSS PH1 PH1B PH2 PH2B PH2D A3 B3 Q3 QB3 hual_es
XXOR VDDXOR VSS Q0 QB0 Q1 QB1 Q2 QB2 Q3 QB3 X hual_xor4
XDFF VDDFF VSS X PH2B RAW hual_dff

* wire loads
* Metal 2 is taken at 0.25 fF/um from the kit's extraction rules, 0.17 fF/um of
* it to the neighbours 0.28 um away on both sides and counted to ground. Every
* load follows the kit's capacitor corner (sw_fox_cap, 19% either way). The
* phase lines inside the drawn latch row are in its extracted netlist, so only
* the routing outside the row is estimated here.
* phase lines, 20 um from the generator to the row, PH2B 40 um more to the
* flip-flop
CWPH1 PH1 VSS {5f*sw_fox_cap}
CWPH1B PH1B VSS {5f*sw_fox_cap}
CWPH2 PH2 VSS {5f*sw_fox_cap}
CWPH2B PH2B VSS {15f*sw_fox_cap}
CWPH2D PH2D VSS {5f*sw_fox_cap}

* latch outputs to the XOR tree below the middle of the row, 60 um from the
* outer latches and 20 um from the inner ones
CWQ0 Q0 VSS {15f*sw_fox_cap}
CWQB0 QB0 VSS {15f*sw_fox_cap}
CWQ1 Q1 VSS {5f*sw_fox_cap}
CWQB1 QB1 VSS {5f*sw_fox_cap}
CWQ2 Q2 VSS {5f*sw_fox_cap}
CWQB2 QB2 VSS {5f*sw_fox_cap}
CWQ3 Q3 VSS {15f*sw_fox_cap}
CWQB3 QB3 VSS {15f*sw_fox_cap}

* XOR output to the flip-flop, 10 um
CWX X VSS {2.5f*sw_fox_cap}
.ends hual_core
