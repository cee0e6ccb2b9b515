* hual_dff: static master-slave capture flip-flop for RAW.
* Positive-edge triggered: the master (TG1 + I1, clocked keeper KM) is
* transparent while CK is low and closes at CK rising; the slave (TG2 + I2,
* clocked keeper KS) is transparent while CK is high. CK is PH2B, so X is
* taken at the end of evaluation. CKB and the buffered CKP are made here, so
* PH2B sees one minimum inverter gate. Q is a driven inverter output isolated
* from the slave's storage node. No reset: Q is defined from the first CK
* rising edge on.
* Node polarity: M1 = D, M2 = /D, S1 = /D, S2 = D, Q = D.
* Devices are unshared diffusions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt hual_dff VDD VSS D CK Q
* ---- local clock phases
* CKB = /CK; the only load PH2B sees, so it stays minimum
XMP_ckb CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x NMOS width for equal edges into five gates
XMN_ckb CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: CKB load is about 4 fF
* CKP = CK buffered, so both phases are full-swing and locally sharp
XMP_ckp CKP CKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x NMOS width for equal edges
XMN_ckp CKP CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: CKP load is four gates
* ---- master: TG1 open while CK is low (CKB high, CKP low)
XMN_tg1 M1 CKB D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: passes the low level, sets setup with I1
XMP_tg1 M1 CKP D VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: passes the high level, keeps the load on D small
* I1: M1 -> M2
XMP_i1 M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x NMOS width: M2 drives TG2 and KM at ss in both directions
XMN_i1 M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
* KM: clocked inverter M2 -> M1, on while CK is high (CKB low, CKP high); clock devices next to M1
XMP_km1 KMP M2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only, small load on M2
XMP_km2 M1 CKB KMP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only, small load on M1
XMN_km2 M1 CKP KMN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only
XMN_km1 KMN M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only
* ---- slave: TG2 open while CK is high (CKP high, CKB low)
XMN_tg2 S1 CKP M2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: S1 is three gates, clock-to-Q set mostly by the output stage
XMP_tg2 S1 CKB M2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: passes the high level
* I2: S1 -> S2 (feedback only)
XMP_i2 S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: drives one keeper gate pair only
XMN_i2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: drives one keeper gate pair only
* KS: clocked inverter S2 -> S1, on while CK is low (CKP low, CKB high); clock devices next to S1
XMP_ks1 KSP S2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only
XMP_ks2 S1 CKP KSP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only
XMN_ks2 S1 CKB KSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only
XMN_ks1 KSN S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: keeper only
* ---- output: S1 -> Q, a driven CMOS output into the post-processor (5 fF)
XMP_q Q S1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x NMOS width: equal Q edges into 5 fF
XMN_q Q S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: clock-to-Q about 0.6 ns at ss against the 10 ns the post-processor allows
* ---- wiring
Cw_ckb CKB VSS 0.5f ; wire load estimate
Cw_ckp CKP VSS 0.5f ; wire load estimate
Cw_m1 M1 VSS 0.2f ; wire load estimate
Cw_m2 M2 VSS 0.2f ; wire load estimate
Cw_s1 S1 VSS 0.2f ; wire load estimate
Cw_s2 S2 VSS 0.1f ; wire load estimate
Cw_q Q VSS 0.2f ; wire load estimate
.ends hual_dff
