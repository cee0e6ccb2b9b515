hual_xor4 block bench: parity and delay, driven by four NAND SR latches

VDD vdd 0 {vdd}
VXOR vddx 0 {vdd}

* output stage of hual_es: set and reset NAND2 on (A, EN) and (B, EN), then
* the NAND SR latch, minimum devices
.subckt srlatch a b en q qb vdd vss
XSPA sn a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSPE sn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNA sn a sa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNE sa en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPB rn b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPE rn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNB rn b rb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNE rb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQP1 q sn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQN1 q sn sq vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQN2 sq qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP1 qb rn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN1 qb rn sqb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN2 sqb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends srlatch

* decisions: each latch's A and B move while EN is low, 200 ps edges
* (codes of 20 ns: a Gray count, a binary count, then back to 0)
VA0 sa0 0 pwl(0 0 21n 0 21.2n {vdd} 61n {vdd} 61.2n 0 101n 0 101.2n {vdd} 141n {vdd} 141.2n 0 181n 0
+ 181.2n {vdd} 221n {vdd} 221.2n 0 261n 0 261.2n {vdd} 301n {vdd} 301.2n 0 341n 0 341.2n {vdd}
+ 361n {vdd} 361.2n 0 381n 0 381.2n {vdd} 401n {vdd} 401.2n 0 421n 0 421.2n {vdd} 441n {vdd}
+ 441.2n 0 461n 0 461.2n {vdd} 481n {vdd} 481.2n 0 501n 0 501.2n {vdd} 521n {vdd} 521.2n 0 541n 0
+ 541.2n {vdd} 561n {vdd} 561.2n 0 581n 0 581.2n {vdd} 601n {vdd} 601.2n 0 621n 0 621.2n {vdd}
+ 641n {vdd} 641.2n 0)
VB0 sb0 0 pwl(0 {vdd} 21n {vdd} 21.2n 0 61n 0 61.2n {vdd} 101n {vdd} 101.2n 0 141n 0 141.2n {vdd}
+ 181n {vdd} 181.2n 0 221n 0 221.2n {vdd} 261n {vdd} 261.2n 0 301n 0 301.2n {vdd} 341n {vdd}
+ 341.2n 0 361n 0 361.2n {vdd} 381n {vdd} 381.2n 0 401n 0 401.2n {vdd} 421n {vdd} 421.2n 0 441n 0
+ 441.2n {vdd} 461n {vdd} 461.2n 0 481n 0 481.2n {vdd} 501n {vdd} 501.2n 0 521n 0 521.2n {vdd}
+ 541n {vdd} 541.2n 0 561n 0 561.2n {vdd} 581n {vdd} 581.2n 0 601n 0 601.2n {vdd} 621n {vdd}
+ 621.2n 0 641n 0 641.2n {vdd})
VA1 sa1 0 pwl(0 0 41n 0 41.2n {vdd} 121n {vdd} 121.2n 0 201n 0 201.2n {vdd} 281n {vdd} 281.2n 0
+ 361n 0 361.2n {vdd} 401n {vdd} 401.2n 0 441n 0 441.2n {vdd} 481n {vdd} 481.2n 0 521n 0
+ 521.2n {vdd} 561n {vdd} 561.2n 0 601n 0 601.2n {vdd} 641n {vdd} 641.2n 0)
VB1 sb1 0 pwl(0 {vdd} 41n {vdd} 41.2n 0 121n 0 121.2n {vdd} 201n {vdd} 201.2n 0 281n 0 281.2n {vdd}
+ 361n {vdd} 361.2n 0 401n 0 401.2n {vdd} 441n {vdd} 441.2n 0 481n 0 481.2n {vdd} 521n {vdd}
+ 521.2n 0 561n 0 561.2n {vdd} 601n {vdd} 601.2n 0 641n 0 641.2n {vdd})
VA2 sa2 0 pwl(0 0 81n 0 81.2n {vdd} 241n {vdd} 241.2n 0 401n 0 401.2n {vdd} 481n {vdd} 481.2n 0
+ 561n 0 561.2n {vdd} 641n {vdd} 641.2n 0)
VB2 sb2 0 pwl(0 {vdd} 81n {vdd} 81.2n 0 241n 0 241.2n {vdd} 401n {vdd} 401.2n 0 481n 0 481.2n {vdd}
+ 561n {vdd} 561.2n 0 641n 0 641.2n {vdd})
VA3 sa3 0 pwl(0 0 161n 0 161.2n {vdd} 321n {vdd} 321.2n 0 481n 0 481.2n {vdd} 641n {vdd} 641.2n 0)
VB3 sb3 0 pwl(0 {vdd} 161n {vdd} 161.2n 0 321n 0 321.2n {vdd} 481n {vdd} 481.2n 0 641n 0
+ 641.2n {vdd})
RA0 sa0 a0 1k
RB0 sb0 b0 1k
RA1 sa1 a1 1k
RB1 sb1 b1 1k
RA2 sa2 a2 1k
RB2 sb2 b2 1k
RA3 sa3 a3 1k
RB3 sb3 b3 1k

* enable (PH2E) and capture clock (PH2B), 100 ps edges through 1 kohm
VEN sen 0 pulse(0 {vdd} 3n 100p 100p 10n 20n)
REN sen en 1k
VCK sck 0 pulse({vdd} 0 2.5n 100p 100p 11.5n 20n)
RCK sck ck 1k

XL0 a0 b0 en q0 qb0 vdd 0 srlatch
XL1 a1 b1 en q1 qb1 vdd 0 srlatch
XL2 a2 b2 en q2 qb2 vdd 0 srlatch
XL3 a3 b3 en q3 qb3 vdd 0 srlatch

* Q and QB wires from the latch row: 30 um of metal 2 each, 0.078 fF/um to
* substrate and 0.05 fF/um to the pair's other wire 0.3 um away
CQ0 q0 0 2.3f
CQB0 qb0 0 2.3f
CK0 q0 qb0 1.5f
CQ1 q1 0 2.3f
CQB1 qb1 0 2.3f
CK1 q1 qb1 1.5f
CQ2 q2 0 2.3f
CQB2 qb2 0 2.3f
CK2 q2 qb2 1.5f
CQ3 q3 0 2.3f
CQB3 qb3 0 2.3f
CK3 q3 qb3 1.5f

Xdut vddx 0 q0 qb0 q1 qb1 q2 qb2 q3 qb3 x hual_xor4

* next stage: the capture flip-flop, 10 um of metal 2 away (0.8 fF); the
* include serves configurations that do not list the flip-flop
.include $ROOT/cells/hual_dff.spice
CX x 0 0.8f
XFF vdd 0 x ck raw hual_dff
CRAW raw 0 5f

.control
save v(vdd) v(x) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) i(vxor)
+ v(xdut.sel0b) v(xdut.sel0) v(xdut.n1) v(xdut.p1) v(xdut.d1) v(xdut.d1b) v(xdut.m01) v(xdut.a) v(xdut.ab)
+ v(xdut.sel2b) v(xdut.sel2) v(xdut.n3) v(xdut.p3) v(xdut.d3) v(xdut.d3b) v(xdut.m23) v(xdut.n23) v(xdut.b)
* the truncation-error tolerance, not the maximum step, keeps the edges to
* about a picosecond, so the quiet part of each code takes long steps
option trtol=1
tran 10p 662n 0 200p
let vd = v(vdd)[0]
let vh = vd/2

* codes and their bits
compose code values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0
let c0 = code - 2*floor(code/2)
let c1 = floor(code/2) - 2*floor(code/4)
let c2 = floor(code/4) - 2*floor(code/8)
let c3 = floor(code/8)
let par = (c0 + c1 + c2 + c3) - 2*floor((c0 + c1 + c2 + c3)/2)
let x01 = c0 + c1 - 2*c0*c1
let x23 = c2 + c3 - 2*c2*c3
let ncode = length(code)

* parity, X read 16 ns after the enable edge
let nerr = 0
let k = 0
while k < ncode
  let ts = 20e-9*k + 19e-9
  meas tran xs find v(x) at=$&ts
  let want = par[k]*vd
  if abs(xs - want) gt vh
    let nerr = nerr + 1
  end
  let k = k + 1
end

* delay: first Q or QB crossing of the flipped latches to the last X crossing
let tpd1 = 0
let tpd2 = 0
let gmax = 0
let ovmax = 0
let k = 1
while k < ncode
  let te = 20e-9*k + 3e-9
  let ta = te - 0.5e-9
  let tb = te + 5e-9
  let tref = 1
  foreach n 0 1 2 3
    let cn = c$n
    if cn[k] ne cn[k-1]
      let tq = 1
      let tqb = 1
      meas tran tq when v(q$n)=$&vh cross=1 from=$&ta to=$&tb
      meas tran tqb when v(qb$n)=$&vh cross=1 from=$&ta to=$&tb
      if tq lt tref
        let tref = tq
      end
      if tqb lt tref
        let tref = tqb
      end
      if cn[k] eq 1
        let ov = tqb - tq
      else
        let ov = tq - tqb
      end
      if ov gt ovmax
        let ovmax = ov
      end
    end
  end
  let tw = te + 16e-9
  let win = (time gt te)*(time lt tw)
  let xhi = vecmax(v(x)*win)
  let xlo = vecmin(v(x) + vd*(1 - win))
  let crossed = par[k] ne par[k-1]
  if par[k] eq par[k-1]
    if par[k] eq 0
      let gl = xhi
    else
      let gl = vd - xlo
    end
    if gl gt gmax
      let gmax = gl
    end
    if gl gt vh
      let crossed = 1
    end
  end
  if crossed
    let tx = te + 1
    if tref eq 1
      let tref = te - 1
    end
    meas tran tx when v(x)=$&vh cross=last from=$&te to=$&tw
    let d = tx - tref
    if k lt 16
      if d gt tpd1
        let tpd1 = d
      end
    else
      if d gt tpd2
        let tpd2 = d
      end
    end
  end
  let k = k + 1
end

* disturbance of held nodes: the level each should hold and the latches
* it depends on; a node is held through a code when none of those flips
let lv_q0 = c0
let lv_qb0 = 1 - c0
let lv_q1 = c1
let lv_qb1 = 1 - c1
let lv_q2 = c2
let lv_qb2 = 1 - c2
let lv_q3 = c3
let lv_qb3 = 1 - c3
let lv_sel0b = 1 - c0
let lv_sel0 = c0
let lv_n1 = 1 - c1
let lv_p1 = c1
let lv_d1 = c1
let lv_d1b = 1 - c1
let lv_m01 = x01
let lv_a = 1 - x01
let lv_ab = x01
let lv_sel2b = 1 - c2
let lv_sel2 = c2
let lv_n3 = 1 - c3
let lv_p3 = c3
let lv_d3 = c3
let lv_d3b = 1 - c3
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
let dcode = 0
set dnode = none
let k = 1
while k < ncode
  let t0 = 20e-9*k + 0.5e-9
  let t1 = t0 + 20e-9
  let i0 = floor(length(time)*mean(time le t0) + 0.5)
  let i1 = floor(length(time)*mean(time lt t1) + 0.5) - 1
  let f0 = c0[k] ne c0[k-1]
  let f1 = c1[k] ne c1[k-1]
  let f2 = c2[k] ne c2[k-1]
  let f3 = c3[k] ne c3[k-1]
  foreach nd q0 qb0 q1 qb1 q2 qb2 q3 qb3
    let lv = lv_$nd
    let dep = dep_$nd
    if (f0*dep[0] + f1*dep[1] + f2*dep[2] + f3*dep[3]) eq 0
      let dv = vecmax(abs(v($nd)[i0,i1] - lv[k]*vd))
      if dv gt dmax
        let dmax = dv
        let dcode = k
        set dnode = $nd
      end
    end
  end
  foreach nd sel0b sel0 n1 p1 d1 d1b m01 a ab sel2b sel2 n3 p3 d3 d3b m23 n23 b
    let lv = lv_$nd
    let dep = dep_$nd
    if (f0*dep[0] + f1*dep[1] + f2*dep[2] + f3*dep[3]) eq 0
      let dv = vecmax(abs(v(xdut.$nd)[i0,i1] - lv[k]*vd))
      if dv gt dmax
        let dmax = dv
        let dcode = k
        set dnode = $nd
      end
    end
  end
  let k = k + 1
end

meas tran iall avg i(vxor) from=0 to=660e-9
meas tran ibin avg i(vxor) from=323e-9 to=643e-9
let power_uw = -iall*vd*1e6
let power_bin_uw = -ibin*vd*1e6
let tpd_single_max_ns = tpd1*1e9
let tpd_multi_max_ns = tpd2*1e9
let tpd_max_ns = tpd_single_max_ns
if tpd_multi_max_ns gt tpd_max_ns
  let tpd_max_ns = tpd_multi_max_ns
end
let glitch_max_v = gmax
let overlap_max_ns = ovmax*1e9
let disturb_max_mv = dmax*1e3
let disturb_max_pct = 100*dmax/vd
let errors = nerr
echo "errors = $&errors"
echo "tpd_max_ns = $&tpd_max_ns"
echo "tpd_single_max_ns = $&tpd_single_max_ns"
echo "tpd_multi_max_ns = $&tpd_multi_max_ns"
echo "glitch_max_v = $&glitch_max_v"
echo "overlap_max_ns = $&overlap_max_ns"
echo "disturb_max_mv = $&disturb_max_mv"
echo "disturb_max_pct = $&disturb_max_pct"
echo "worst disturbance: $dnode, code $&dcode"
echo "power_uw = $&power_uw"
echo "power_bin_uw = $&power_bin_uw"
.endc
.end
