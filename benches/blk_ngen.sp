* blk_ngen: hual_ngen in the core's own surroundings
.param duty=0.5 tper=20n tedge=100p
.param tkick={1n+duty*tper}

* generator on its own supply, so its power is measured alone
VDD vdd 0 {vdd}
VNGEN vddn 0 {vdd}

* clock through 1 kohm and two kit inverters
VCK src 0 pulse(0 {vdd} 1n {tedge} {tedge} {duty*tper-tedge} {tper})
RCK src cin 1k
XMP_B1 cm cin vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_B1 cm cin 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_B2 ckin cm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_B2 ckin cm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XDUT vddn 0 ckin ph1 ph1b ph2 ph2b ph2d hual_ngen

* next stage, as in hual_core
XES0 vdd 0 ph1 ph1b ph2 ph2b ph2d a0 b0 q0 qb0 hual_es
XES1 vdd 0 ph1 ph1b ph2 ph2b ph2d a1 b1 q1 qb1 hual_es
XES2 vdd 0 ph1 ph1b ph2 ph2b ph2d a2 b2 q2 qb2 hual_es
XES3 vdd 0 ph1 ph1b ph2 ph2b ph2d a3 b3 q3 qb3 hual_es
XXOR vdd 0 q0 qb0 q1 qb1 q2 qb2 q3 qb3 x hual_xor4
XDFF vdd 0 x ph2b raw hual_dff

* wire loads outside the latch row, as in hual_core (0.25 fF/um of metal 2)
CWPH1 ph1 0 {5f*sw_fox_cap}
CWPH1B ph1b 0 {5f*sw_fox_cap}
CWPH2 ph2 0 {5f*sw_fox_cap}
CWPH2B ph2b 0 {15f*sw_fox_cap}
CWPH2D ph2d 0 {5f*sw_fox_cap}
CWQ0 q0 0 {15f*sw_fox_cap}
CWQB0 qb0 0 {15f*sw_fox_cap}
CWQ1 q1 0 {5f*sw_fox_cap}
CWQB1 qb1 0 {5f*sw_fox_cap}
CWQ2 q2 0 {5f*sw_fox_cap}
CWQB2 qb2 0 {5f*sw_fox_cap}
CWQ3 q3 0 {15f*sw_fox_cap}
CWQB3 qb3 0 {15f*sw_fox_cap}
CWX x 0 {2.5f*sw_fox_cap}

* RAW load, 50 um of wire and the D-pin inverter of the post-processor's input
* flip-flop (dfxtp_1)
CWRAW raw 0 {12.5f*sw_fox_cap}
XPPP pp raw vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPN pp raw 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPP pp 0 1f

* decisions
* The 1 fF kicks ramp over 2 ns from the clock's falling edge, so that part of
* each lands after SE opens at every corner. Latch 0 alternates and the others
* decide one way, so RAW toggles.
VKA0 ka0 0 pulse(0 0.4 {tkick} 2n 2n {tper-2n} {2*tper})
VKA ka 0 pulse(0 0.4 {tkick} 2n 2n 7n {tper})
RKA0 ka0 ra0 1k
CKA0 ra0 a0 1f
RKA1 ka ra1 1k
CKA1 ra1 a1 1f
RKA2 ka ra2 1k
CKA2 ra2 a2 1f
RKA3 ka ra3 1k
CKB3 ra3 b3 1f

.control
save v(raw) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph2d) i(vngen)
tran 5p 81n 0 50p
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
let inv1b = v(vdd) - v(ph1b)
let inv2b = v(vdd) - v(ph2b)

* source rises at 41 ns (PH1 on) and 61 ns (PH2 off, PH1 on again); every
* time starts at -1, so a measure that finds nothing leaves its figure out
let t1r = -1
let t1f = -1
let t1r2 = -1
let t2r = -1
let t2f = -1
let t2dr = -1
let t2df = -1
let s1r = -1
let s1f = -1
let s2r = -1
let s2f = -1
meas tran t1r when v(ph1)=$&vh rise=1 td=35n
meas tran t1f when v(ph1)=$&vh fall=1 td=45n
meas tran t1r2 when v(ph1)=$&vh rise=1 td=55n
meas tran t2r when v(ph2)=$&vh rise=1 td=45n
meas tran t2f when v(ph2)=$&vh fall=1 td=55n
meas tran t2dr when v(ph2d)=$&vh rise=1 td=45n
meas tran t2df when v(ph2d)=$&vh fall=1 td=55n
meas tran s1r when inv1b=$&vh rise=1 td=35n
meas tran s1f when inv1b=$&vh fall=1 td=45n
meas tran s2r when inv2b=$&vh rise=1 td=45n
meas tran s2f when inv2b=$&vh fall=1 td=55n
meas tran pavg avg i(vngen) from=21n to=81n

let ok = (t1r gt 0) & (t1f gt 0) & (t1r2 gt 0) & (t2r gt 0) & (t2f gt 0)
let okd = ok & (t2dr gt 0) & (t2df gt 0)
let oks = ok & (s1r gt 0) & (s1f gt 0) & (s2r gt 0) & (s2f gt 0)
if ok
  let gap12 = (t2r - t1f)*1e9
  let gap21 = (t1r2 - t2f)*1e9
  let w1 = (t1f - t1r)*1e9
  let w2 = (t2f - t2r)*1e9
  echo "gap12_ns = $&gap12"
  echo "gap21_ns = $&gap21"
  echo "ph1_ns = $&w1"
  echo "ph2_ns = $&w2"
end
if okd
  let dd = (t2dr - t2r)*1e9
  let dl = (t2f - t2df)*1e9
  echo "ph2d_delay_ns = $&dd"
  echo "ph2d_fall_lead_ns = $&dl"
end
if oks
  let sk1 = abs(s1r - t1r)
  if abs(s1f - t1f) gt sk1
    let sk1 = abs(s1f - t1f)
  end
  let sk2 = abs(s2r - t2r)
  if abs(s2f - t2f) gt sk2
    let sk2 = abs(s2f - t2f)
  end
  let sk1 = sk1*1e12
  let sk2 = sk2*1e12
  echo "skew1_ps = $&sk1"
  echo "skew2_ps = $&sk2"
end
* RAW sampled mid-cycle, to show that the latches decide and the flip-flop
* captures (not judged)
let toggles = 0
let rprev = -1
foreach tm 31n 51n 71n
  meas tran rnow find v(raw) at=$tm
  if (rprev ge 0) & (abs(rnow - rprev) gt vh)
    let toggles = toggles + 1
  end
  let rprev = rnow
end
echo "raw_toggles = $&toggles"
let pw = -pavg*v(vdd)[0]*1e6
echo "power_uw = $&pw"

* edges, 10 to 90%, not judged
foreach nd ph1 ph1b ph2 ph2b ph2d
  meas tran ra when v($nd)=$&v10 rise=1 td=45n
  meas tran rb when v($nd)=$&v90 rise=1 td=45n
  meas tran fa when v($nd)=$&v90 fall=1 td=45n
  meas tran fb when v($nd)=$&v10 fall=1 td=45n
  let trp = (rb - ra)*1e12
  let tfp = (fb - fa)*1e12
  echo "edges $nd rise $&trp ps fall $&tfp ps"
end
.endc
.end
