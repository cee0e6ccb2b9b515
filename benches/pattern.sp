* Hual pattern bench: hual_core reproduces the 64-cycle sign pattern of tests/cases/pattern64.txt
* Every imbalance is referred to A-B at the instant SE opens: run 1 finds PH1
* falling at the cells, run 2 the source swing that gives the wanted step,
* run 3 is the pattern. A margin that saw no RAW transition prints -1.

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

* one ammeter on each block's supply pin
VMES vddc vddes 0
VMNG vddc vddng 0
VMXOR vddc vddxor 0
VMFF vddc vddff 0
XC vddes vddng vddxor vddff 0 clk raw a0 b0 a1 b1 a2 b2 a3 b3 hual_core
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
* run 1: PH1 falling at the cells in cycle 4
* (values cross from one run's plot to the next as variables: set ... = $&x)
* Each run names what it saves: reset drops the save list, and a run
* without one keeps all of the core's nodes, about 1070 vectors.
save v(vddp) v(xc.ph1)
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

* run 2: calibration step in cycle 5; the swing that gives imb_mv
save v(imbp) v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3)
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

* run 3: the 64-cycle pattern
save v(vddp) v(imbp) v(clk) v(raw) v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(xc.ph1) v(xc.ph2) v(xc.ph2b) v(xc.ph2d) v(xc.x) i(vddc)
+ i(vmes) i(vmng) i(vmxor) i(vmff)
+ v(xc.q0) v(xc.qb0) v(xc.q1) v(xc.qb1) v(xc.q2) v(xc.qb2) v(xc.q3) v(xc.qb3)
+ v(xc.xxor.sel0b) v(xc.xxor.sel0) v(xc.xxor.n1) v(xc.xxor.p1) v(xc.xxor.d1) v(xc.xxor.d1b)
+ v(xc.xxor.m01) v(xc.xxor.a) v(xc.xxor.ab) v(xc.xxor.sel2b) v(xc.xxor.sel2) v(xc.xxor.n3)
+ v(xc.xxor.p3) v(xc.xxor.d3) v(xc.xxor.d3b) v(xc.xxor.m23) v(xc.xxor.n23) v(xc.xxor.b)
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
let su_count = 0
let ho_count = 0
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
      let txl = tcap + 1e-9
      meas tran txl when v(xc.x)=$&vh cross=last from=$&tx0 to=$&tcap
      let su = tcap - txl
      let su_count = su_count + 1
      if su lt su_min
        let su_min = su
      end
    end
  end
  * hold: X's first move after the previous capture edge
  if k gt 0
    if rx ne rxp
      let txf = tcap_prev - 1e-9
      meas tran txf when v(xc.x)=$&vh cross=1 from=$&tcap_prev
      let ho = txf - tcap_prev
      let ho_count = ho_count + 1
      if ho lt ho_min
        let ho_min = ho
      end
    end
  end
  let tcap_prev = tcap
  let k = k + 1
end
let errors = raw_errors + step_errors

* Q/QB overlap of every decision, and disturbance of held nodes: the
* level each node should hold and the latches it depends on, as 0/1 over
* the cycles; a node is held through a cycle when none of those flips
foreach n 0 1 2 3
  let both$n = (v(xc.q$n) gt vh)*(v(xc.qb$n) gt vh)
end
let ovmax = 0
let x01 = pos0 + pos1 - 2*pos0*pos1
let x23 = pos2 + pos3 - 2*pos2*pos3
let lv_q0 = pos0
let lv_qb0 = 1 - pos0
let lv_q1 = pos1
let lv_qb1 = 1 - pos1
let lv_q2 = pos2
let lv_qb2 = 1 - pos2
let lv_q3 = pos3
let lv_qb3 = 1 - pos3
let lv_sel0b = 1 - pos0
let lv_sel0 = pos0
let lv_n1 = 1 - pos1
let lv_p1 = pos1
let lv_d1 = pos1
let lv_d1b = 1 - pos1
let lv_m01 = x01
let lv_a = 1 - x01
let lv_ab = x01
let lv_sel2b = 1 - pos2
let lv_sel2 = pos2
let lv_n3 = 1 - pos3
let lv_p3 = pos3
let lv_d3 = pos3
let lv_d3b = 1 - pos3
let lv_m23 = x23
let lv_n23 = 1 - x23
let lv_b = x23
compose dep_q0 values 1 0 0 0
compose dep_qb0 values 1 0 0 0
compose dep_q1 values 0 1 0 0
compose dep_qb1 values 0 1 0 0
compose dep_q2 values 0 0 1 0
compose dep_qb2 values 0 0 1 0
compose dep_q3 values 0 0 0 1
compose dep_qb3 values 0 0 0 1
compose dep_sel0b values 1 0 0 0
compose dep_sel0 values 1 0 0 0
compose dep_n1 values 0 1 0 0
compose dep_p1 values 0 1 0 0
compose dep_d1 values 0 1 0 0
compose dep_d1b values 0 1 0 0
compose dep_m01 values 1 1 0 0
compose dep_a values 1 1 0 0
compose dep_ab values 1 1 0 0
compose dep_sel2b values 0 0 1 0
compose dep_sel2 values 0 0 1 0
compose dep_n3 values 0 0 0 1
compose dep_p3 values 0 0 0 1
compose dep_d3 values 0 0 0 1
compose dep_d3b values 0 0 0 1
compose dep_m23 values 0 0 1 1
compose dep_n23 values 0 0 1 1
compose dep_b values 0 0 1 1
let dmax = 0
let dcycle = 0
set dnode = none
let k = 0
while k lt 64
  let t0 = tpat0 + k*tper0 + tph1f_new
  let t1 = t0 + tper0
  foreach n 0 1 2 3
    let ov = 1
    meas tran ov integ both$n from=$&t0 to=$&t1
    if ov gt ovmax
      let ovmax = ov
    end
  end
  if k gt 0
    * the cycle's slice of the waveforms: time above t0 and below t1
    let i0 = floor(length(time)*mean(time le t0) + 0.5)
    let i1 = floor(length(time)*mean(time lt t1) + 0.5) - 1
    let km1 = k - 1
    let f0 = pos0[k] ne pos0[km1]
    let f1 = pos1[k] ne pos1[km1]
    let f2 = pos2[k] ne pos2[km1]
    let f3 = pos3[k] ne pos3[km1]
    foreach nd q0 qb0 q1 qb1 q2 qb2 q3 qb3
      let lv = lv_$nd
      let dep = dep_$nd
      if (f0*dep[0] + f1*dep[1] + f2*dep[2] + f3*dep[3]) eq 0
        let dv = vecmax(abs(v(xc.$nd)[i0,i1] - lv[k]*vdd0))
        if dv gt dmax
          let dmax = dv
          let dcycle = k
          set dnode = $nd
        end
      end
    end
    foreach nd sel0b sel0 n1 p1 d1 d1b m01 a ab sel2b sel2 n3 p3 d3 d3b m23 n23 b
      let lv = lv_$nd
      let dep = dep_$nd
      if (f0*dep[0] + f1*dep[1] + f2*dep[2] + f3*dep[3]) eq 0
        let dv = vecmax(abs(v(xc.xxor.$nd)[i0,i1] - lv[k]*vdd0))
        if dv gt dmax
          let dmax = dv
          let dcycle = k
          set dnode = xxor.$nd
        end
      end
    end
  end
  let k = k + 1
end

* phases at the cells and supply power over the 64 cycles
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

* each block's mean supply current over each phase: PH1 (equalization),
* PH2 before PH2D (the decision on the bias legs), PH2D (the footer on) and
* the gaps, and each block's power
let in1 = v(xc.ph1) gt vh
let in2d = v(xc.ph2d) gt vh
let in2 = (v(xc.ph2) gt vh)*(1 - in2d)
let ingap = (1 - in1)*(1 - in2)*(1 - in2d)
meas tran w1 integ in1 from=$&tpat0 to=$&tpe
meas tran w2 integ in2 from=$&tpat0 to=$&tpe
meas tran w2d integ in2d from=$&tpat0 to=$&tpe
meas tran wgap integ ingap from=$&tpat0 to=$&tpe
foreach b es ng xor ff
  let ib = i(vm$b)
  let ib1 = ib*in1
  let ib2 = ib*in2
  let ib2d = ib*in2d
  let ibgap = ib*ingap
  meas tran q1 integ ib1 from=$&tpat0 to=$&tpe
  meas tran q2 integ ib2 from=$&tpat0 to=$&tpe
  meas tran q2d integ ib2d from=$&tpat0 to=$&tpe
  meas tran qgap integ ibgap from=$&tpat0 to=$&tpe
  meas tran qall integ ib from=$&tpat0 to=$&tpe
  let i1 = 1e6*q1/w1
  let i2 = 1e6*q2/w2
  let i2d = 1e6*q2d/w2d
  let igap = 1e6*qgap/wgap
  let pb = 1e6*vdd0*qall/(tpe - tpat0)
  echo "i_{$b}_ph1_ua = $&i1"
  echo "i_{$b}_ph2_ua = $&i2"
  echo "i_{$b}_ph2d_ua = $&i2d"
  echo "i_{$b}_gap_ua = $&igap"
  echo "p_{$b}_uw = $&pb"
  let i1$b = i1
end
let ieq = i1es/4
echo "i_eq_latch_ua = $&ieq"
let step_min_mv = step_min*1e3
let gap_ns = gap*1e9
let ph2d_ns = (tp2dr - tp2r)*1e9
let clk_raw_min_ns = cr_min*1e9
let clk_raw_max_ns = cr_max*1e9
let setup_margin_ns = su_min*1e9
let hold_margin_ns = ho_min*1e9
if su_count eq 0
  let setup_margin_ns = -1
end
if ho_count eq 0
  let hold_margin_ns = -1
end
let overlap_max_ns = ovmax*1e9
let disturb_max_mv = dmax*1e3
let disturb_max_pct = 100*dmax/vdd0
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
echo "overlap_max_ns = $&overlap_max_ns"
echo "disturb_max_mv = $&disturb_max_mv"
echo "disturb_max_pct = $&disturb_max_pct"
echo "worst disturbance: $dnode, cycle $&dcycle"
.endc
.end
