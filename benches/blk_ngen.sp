* blk_ngen: hual_ngen alone, 50 MHz clock through a kit-inverter driver, phase loads
* Figures (50% of VDD on the loaded outputs, one cycle after four settled ones):
*   gap12_ns  PH1 falling to PH2 rising      gap21_ns  PH2 falling to PH1 rising
*   ph1_ns, ph2_ns  high widths              ph2d_delay_ns  PH2 rising to PH2D rising
*   ph2d_fall_lead_ns  PH2 falling minus PH2D falling (>= 0)
*   skew1_ps, skew2_ps  largest |PH - not PHB| crossing difference over both edges
*   power_uw  block supply alone, averaged over five whole cycles
* The clock duty is the parameter duty (0.5 nominal; 0.45 and 0.55 for the width check).
.param duty=0.5 tper=20n tedge=100p

VDD vdd 0 {vdd}
* the block has its own supply branch, so its current is measured alone
VPWR vdd vddb 0

* clock: pulse source, 1 kohm, two kit inverters (the clock buffer ahead of the block)
VCK src 0 pulse(0 {vdd} 1n {tedge} {tedge} {duty*tper-tedge} {tper})
RCK src cin 1k
XMP_B1 cm cin vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN_B1 cm cin 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP_B2 ckin cm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_B2 ckin cm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XDUT vddb 0 ckin ph1 ph1b ph2 ph2b ph2d hual_ngen

* phase loads: four latches, the capture flip-flop and wiring
CL1 ph1 0 10f
CL1B ph1b 0 10f
CL2 ph2 0 10f
CL2B ph2b 0 14f
CL2D ph2d 0 25f

.control
save v(vdd) v(ckin) v(ph1) v(ph1b) v(ph2) v(ph2b) v(ph2d) i(vpwr)
tran 2p 121n
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
let inv1b = v(vdd) - v(ph1b)
let inv2b = v(vdd) - v(ph2b)

* the window: source rises at 81 ns (PH1 on) and 101 ns (PH2 off, PH1 on again)
* every time starts at -1, so a measure that finds nothing leaves a figure out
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
meas tran t1r when v(ph1)=$&vh rise=1 td=75n
meas tran t1f when v(ph1)=$&vh fall=1 td=85n
meas tran t1r2 when v(ph1)=$&vh rise=1 td=95n
meas tran t2r when v(ph2)=$&vh rise=1 td=85n
meas tran t2f when v(ph2)=$&vh fall=1 td=95n
meas tran t2dr when v(ph2d)=$&vh rise=1 td=85n
meas tran t2df when v(ph2d)=$&vh fall=1 td=95n
meas tran s1r when inv1b=$&vh rise=1 td=75n
meas tran s1f when inv1b=$&vh fall=1 td=85n
meas tran s2r when inv2b=$&vh rise=1 td=85n
meas tran s2f when inv2b=$&vh fall=1 td=95n
meas tran pavg avg i(vpwr) from=21n to=121n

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
let pw = pavg*v(vdd)[0]*1e6
echo "power_uw = $&pw"

* edges, 10 to 90% (explain the figures; not judged)
foreach nd ph1 ph1b ph2 ph2b ph2d
  meas tran ra when v($nd)=$&v10 rise=1 td=85n
  meas tran rb when v($nd)=$&v90 rise=1 td=85n
  meas tran fa when v($nd)=$&v90 fall=1 td=85n
  meas tran fb when v($nd)=$&v10 fall=1 td=85n
  let trp = (rb - ra)*1e12
  let tfp = (fb - fa)*1e12
  echo "edges $nd rise $&trp ps fall $&tfp ps"
end
.endc
.end
