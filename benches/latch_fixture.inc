* latch bench fixture: one latch and the phase generator, 50 MHz clock
* Steps of +s<c>/2 on A and -s<c>/2 on B (mV of A-B, kc volts per mV from the
* calibration) land at PH1 falling at the cell in cycle c and return 12 ns
* later, inside the next equalization.
.param tper=20n
.param tph1f=10.5n
.param kc=0.08
.param s1=0 s2=0 s3=0 s4=0 s5=0

VDDC vddc 0 pwl(0 0 5n {vdd})
VDDB vddb 0 pwl(0 0 5n {vdd})
VVDDP vddp 0 {vdd}
RVDDP vddp 0 1meg
VCK cks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
RCK cks ck0 1k
XDP1 ck1 ck0 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2 clk ck1 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 clk ck1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XG vddc 0 clk ph1 ph1b ph2 ph2b ph2d hual_ngen
XD vddc 0 ph1 ph1b ph2 ph2b ph2d a b q qb hual_es

* the other three latches, extracted at tt, the flip-flop on PH2B and the wiring
CLPH1 ph1 0 {22.4f + 5f*sw_fox_cap}
CLPH1B ph1b 0 {14.1f + 5f*sw_fox_cap}
CLPH2 ph2 0 {8.7f + 5f*sw_fox_cap}
CLPH2B ph2b 0 {10.8f + 15f*sw_fox_cap}
CLPH2D ph2d 0 {39f + 5f*sw_fox_cap}
* XOR tree input and the wire from an outer latch
CLQ q 0 {2.1f + 15f*sw_fox_cap}
CLQB qb 0 {1.8f + 15f*sw_fox_cap}

VIA ia 0 pwl(0 0
+ {1*tper+tph1f} 0 {1*tper+tph1f+20p} {s1*0.5m/kc} {1*tper+tph1f+12n} {s1*0.5m/kc} {1*tper+tph1f+12n+20p} 0
+ {2*tper+tph1f} 0 {2*tper+tph1f+20p} {s2*0.5m/kc} {2*tper+tph1f+12n} {s2*0.5m/kc} {2*tper+tph1f+12n+20p} 0
+ {3*tper+tph1f} 0 {3*tper+tph1f+20p} {s3*0.5m/kc} {3*tper+tph1f+12n} {s3*0.5m/kc} {3*tper+tph1f+12n+20p} 0
+ {4*tper+tph1f} 0 {4*tper+tph1f+20p} {s4*0.5m/kc} {4*tper+tph1f+12n} {s4*0.5m/kc} {4*tper+tph1f+12n+20p} 0
+ {5*tper+tph1f} 0 {5*tper+tph1f+20p} {s5*0.5m/kc} {5*tper+tph1f+12n} {s5*0.5m/kc} {5*tper+tph1f+12n+20p} 0 )
VIB ib 0 pwl(0 0
+ {1*tper+tph1f} 0 {1*tper+tph1f+20p} {-s1*0.5m/kc} {1*tper+tph1f+12n} {-s1*0.5m/kc} {1*tper+tph1f+12n+20p} 0
+ {2*tper+tph1f} 0 {2*tper+tph1f+20p} {-s2*0.5m/kc} {2*tper+tph1f+12n} {-s2*0.5m/kc} {2*tper+tph1f+12n+20p} 0
+ {3*tper+tph1f} 0 {3*tper+tph1f+20p} {-s3*0.5m/kc} {3*tper+tph1f+12n} {-s3*0.5m/kc} {3*tper+tph1f+12n+20p} 0
+ {4*tper+tph1f} 0 {4*tper+tph1f+20p} {-s4*0.5m/kc} {4*tper+tph1f+12n} {-s4*0.5m/kc} {4*tper+tph1f+12n+20p} 0
+ {5*tper+tph1f} 0 {5*tper+tph1f+20p} {-s5*0.5m/kc} {5*tper+tph1f+12n} {-s5*0.5m/kc} {5*tper+tph1f+12n+20p} 0 )
RIA ia ra 1k
CIA ra a 1f
RIB ib rb 1k
CIB rb b 1f
