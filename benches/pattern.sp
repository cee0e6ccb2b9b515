* Hual pattern bench: the whole core (hual_core, every block as transistors)
* reproduces the 64-cycle sign pattern of tests/cases/pattern64.txt.
*
* A 50 MHz clock from a pulse source through 1 kohm and a two-inverter driver
* of kit devices; core and driver supplies ramp from 0 at the start. Each latch
* node gets its imbalance through a 1 fF bench capacitor from a 1 kohm source
* (benches/pattern_sources.inc, generated). Every imbalance is referred to
* A-B at the instant SE opens: run 1 finds PH1 falling at the cells, run 2
* finds the source swing that gives the wanted A-B step there, run 3 is the
* pattern. RAW is loaded by 5 fF (the post-processor's input and wire).
*
* Prints: errors (wrong RAW bits, plus cycles whose measured applied step is
* off its target by more than 10%), power_uw (core supply alone over the 64
* cycles), and the figures that explain them: step_min_mv, gap_ns, ph2d_ns,
* clk_raw_min_ns, clk_raw_max_ns, setup_margin_ns, hold_margin_ns, ca_ff.

.param imb_mv=1
.param tper=20n
* the pattern starts at cycle 6, after the 50 ns supply ramp and five warm-up
* cycles; cycle 5 carries the calibration step of run 2
.param tpat=120n
.param tcal=100n
.param tph1f=10.5n
.param amp=13m
.param acal=0

.include $ROOT/cells/hual_core.spice
.include $ROOT/benches/pattern_sources.inc

* supplies: the core's own (measured) and the bench driver's
VDDC vddc 0 pwl(0 0 50n {vdd})
VDDB vddb 0 pwl(0 0 50n {vdd})

* clock: 50% duty, 100 ps edges, through 1 kohm into a two-stage kit driver
VCK cks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
RCK cks ck0 1k
XDP1 ck1 ck0 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 ck1 ck0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2 clk ck1 vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 clk ck1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XC vddc 0 clk raw a0 b0 a1 b1 a2 b2 a3 b3 hual_core
CRAW raw 0 5f
* imb_mv reaches the control section through this probe source
VIMBP imbp 0 {imb_mv*1e-3}
RIMBP imbp 0 1meg
* and vdd through this one
VVDDP vddp 0 {vdd}
RVDDP vddp 0 1meg

* imbalance coupling: 1 kohm and 1 fF on every latch node; the calibration
* sources (zero but in run 2) sit in series with the pattern's
VCA0 ca0 ima0 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {acal/2} {tcal+tph1f+12n} {acal/2} {tcal+tph1f+12n+20p} 0)
VCB0 cb0 imb0 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {-acal/2} {tcal+tph1f+12n} {-acal/2} {tcal+tph1f+12n+20p} 0)
VCA1 ca1 ima1 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {acal/2} {tcal+tph1f+12n} {acal/2} {tcal+tph1f+12n+20p} 0)
VCB1 cb1 imb1 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {-acal/2} {tcal+tph1f+12n} {-acal/2} {tcal+tph1f+12n+20p} 0)
VCA2 ca2 ima2 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {acal/2} {tcal+tph1f+12n} {acal/2} {tcal+tph1f+12n+20p} 0)
VCB2 cb2 imb2 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {-acal/2} {tcal+tph1f+12n} {-acal/2} {tcal+tph1f+12n+20p} 0)
VCA3 ca3 ima3 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {acal/2} {tcal+tph1f+12n} {acal/2} {tcal+tph1f+12n+20p} 0)
VCB3 cb3 imb3 pwl(0 0 {tcal+tph1f} 0 {tcal+tph1f+20p} {-acal/2} {tcal+tph1f+12n} {-acal/2} {tcal+tph1f+12n+20p} 0)
RA0 ca0 ra0 1k
CA0 ra0 a0 1f
RB0 cb0 rb0 1k
CB0 rb0 b0 1f
RA1 ca1 ra1 1k
CA1 ra1 a1 1f
RB1 cb1 rb1 1k
CB1 rb1 b1 1f
RA2 ca2 ra2 1k
CA2 ra2 a2 1f
RB2 cb2 rb2 1k
CB2 rb2 b2 1f
RA3 ca3 ra3 1k
CA3 ra3 a3 1f
RB3 cb3 rb3 1k
CB3 rb3 b3 1f

.control
save v(vddp) v(imbp) v(clk) v(raw) v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xc.ph1) v(xc.ph2) v(xc.ph2b) v(xc.ph2d) v(xc.x) i(vddc)
* ---- run 1: PH1 falling at the cells in cycle 4
* (values cross from one run's plot to the next as variables: set ... = $&x)
tran 10p 100n 0 100p
let vdd0 = v(vddp)[0]
let vh = vdd0/2
meas tran tph1 when v(xc.ph1)=$&vh fall=1 from=80n
let tph1f_new = tph1 - 80e-9
set tph1f_s = $&tph1f_new
alterparam tph1f = $tph1f_s
let acal_new = 0.01*13
set acal_s = $&acal_new
alterparam acal = $acal_s
reset

* ---- run 2: calibration step in cycle 5; the swing that gives imb_mv
tran 10p 115n 0 100p
let tc = 100e-9 + $tph1f_s
let t_pre = tc - 10e-12
let t_post = tc + 70e-12
let ksum = 0
foreach n 0 1 2 3
  let dab$n = v(a$n)-v(b$n)
  meas tran dpre find dab$n at=$&t_pre
  meas tran dpost find dab$n at=$&t_post
  let ksum = ksum + (dpost - dpre)/$acal_s
end
let kcal = ksum/4
let imb = v(imbp)[0]
let amp_new = imb/kcal
set kcal_s = $&kcal
set amp_s = $&amp_new
alterparam amp = $amp_s
alterparam acal = 0
reset

* ---- run 3: the 64-cycle pattern
tran 10p 1408n 0 100p
let tper0 = 20e-9
let tpat0 = 120e-9
let tph1f_new = $tph1f_s
let kcal = $kcal_s
let imb = v(imbp)[0]
let vdd0 = v(vddp)[0]
let vh = vdd0/2
foreach n 0 1 2 3
  let dab$n = v(a$n)-v(b$n)
end
let errors = 0
let raw_errors = 0
let step_errors = 0
let step_min = 1
let cr_min = 1
let cr_max = 0
let su_min = 1
let ho_min = 1
let k = 0
while k lt 64
  let tk = tpat0 + k*tper0 + tph1f_new
  let t_pre = tk - 10e-12
  let t_post = tk + 70e-12
  * applied steps, each latch
  foreach n 0 1 2 3
    meas tran dpre find dab$n at=$&t_pre
    meas tran dpost find dab$n at=$&t_post
    let st = dpost - dpre
    if abs(st) lt step_min
      let step_min = abs(st)
    end
    let pv = pos$n
    if abs(st - (2*pv[k]-1)*imb) gt 0.1*imb
      let step_errors = step_errors + 1
    end
  end
  * RAW of cycle k, read 5 ns after the clock edge that captured it
  let tr = tpat0 + (k+1)*tper0 + 5e-9
  meas tran rawv find v(raw) at=$&tr
  let bit = rawv gt vh
  let rx = raw_expected[k]
  let rxp = rx
  if k gt 0
    let km1 = k - 1
    let rxp = raw_expected[km1]
  end
  if bit ne rx
    let raw_errors = raw_errors + 1
  end
  * capture edge of cycle k (PH2B rising at the flip-flop)
  let tw = tpat0 + k*tper0 + 5e-9
  meas tran tcap when v(xc.ph2b)=$&vh rise=1 from=$&tw
  * CLK edge that captured, and RAW's move where it was to move
  if k gt 0
    if rx ne rxp
      let tw2 = tcap - 2e-9
      meas tran tclk when v(clk)=$&vh rise=1 from=$&tw2
      meas tran traw when v(raw)=$&vh cross=1 from=$&tw2
      let cr = traw - tclk
      if cr lt cr_min
        let cr_min = cr
      end
      if cr gt cr_max
        let cr_max = cr
      end
      * setup: X's last move before the capture edge of this cycle
      let tx0 = tpat0 + k*tper0
      meas tran txl when v(xc.x)=$&vh cross=last from=$&tx0 to=$&tcap
      let su = tcap - txl
      if su lt su_min
        let su_min = su
      end
    end
  end
  * hold: X's first move after the previous capture edge
  if k gt 0
    if rx ne rxp
      meas tran txf when v(xc.x)=$&vh cross=1 from=$&tcap_prev
      let ho = txf - tcap_prev
      if ho lt ho_min
        let ho_min = ho
      end
    end
  end
  let tcap_prev = tcap
  let k = k + 1
end
let errors = raw_errors + step_errors

* ---- phases at the cells and supply power over the 64 cycles
let t5 = tpat0 + 5*tper0
meas tran tp1f when v(xc.ph1)=$&vh fall=1 from=$&t5
meas tran tp2r when v(xc.ph2)=$&vh rise=1 from=$&t5
meas tran tp2dr when v(xc.ph2d)=$&vh rise=1 from=$&t5
meas tran tp2f when v(xc.ph2)=$&vh fall=1 from=$&tp2r
meas tran tp1r when v(xc.ph1)=$&vh rise=1 from=$&tp2f
let gap12 = tp2r - tp1f
let gap21 = tp1r - tp2f
let gap = gap12
if gap21 lt gap12
  let gap = gap21
end
let tpe = tpat0 + 64*tper0
meas tran iavg avg i(vddc) from=$&tpat0 to=$&tpe

let power_uw = -iavg*vdd0*1e6
let step_min_mv = step_min*1e3
let gap_ns = gap*1e9
let ph2d_ns = (tp2dr - tp2r)*1e9
let clk_raw_min_ns = cr_min*1e9
let clk_raw_max_ns = cr_max*1e9
let setup_margin_ns = su_min*1e9
let hold_margin_ns = ho_min*1e9
let ca_ff = 1/kcal - 1
echo "errors = $&errors"
echo "raw_errors = $&raw_errors"
echo "step_errors = $&step_errors"
echo "power_uw = $&power_uw"
echo "step_min_mv = $&step_min_mv"
echo "gap_ns = $&gap_ns"
echo "ph2d_ns = $&ph2d_ns"
echo "clk_raw_min_ns = $&clk_raw_min_ns"
echo "clk_raw_max_ns = $&clk_raw_max_ns"
echo "setup_margin_ns = $&setup_margin_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "ca_ff = $&ca_ff"
.endc
.end
