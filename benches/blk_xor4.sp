hual_xor4 block bench: parity, input-to-X delay and supply power
* Four complementary input pairs, each wire from its own kit-device driver
* with the pull-up and pull-down of the latch's output NAND2 (PMOS 0.42 um,
* two stacked NMOS 0.42 um), fed through 1 kohm from an ideal source; QBi's
* driver is fed by the inverted source, so the pair stays complementary
* within an edge. Each Q and QB wire also carries 1 fF for the SR latch's
* cross-coupled NAND gate and wire.
*
* Code sequence, 20 ns a code, edges 2 ns into each interval (33 codes):
*   codes  0-15: Gray count 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8; every
*                step flips one input alone and X with it, so each input
*                flips X by itself, both ways for Q0 to Q2 (Q3 rises here
*                and falls at code 16)
*   codes 16-31: binary count 0 to 15; up to four inputs flip at once, as
*                when several latches decide in the same evaluation
*   code  32   : back to 0, all four inputs flip, X stays
* All 16 codes appear in each half. X is loaded with 3 fF (capture
* flip-flop input and wire). The block has its own supply source VXOR.
*
* Figures:
*   errors      codes whose X, 17 ns after the code's edge (3 ns before the
*               next), differs from the parity of the code
*   tpd_max_ns  worst delay over all 32 transitions, from the earliest 50%
*               crossing among the flipped Q/QB wires to the last 50%
*               crossing of X in the interval (settling time where several
*               inputs flip or X glitches)
*   tpd_single_max_ns, tpd_multi_max_ns  the same over each half
*   glitch_max_v  largest excursion of X in a transition that must leave X unchanged
*   power_uw    VXOR power averaged over the whole run (660 ns)
*   power_bin_uw  VXOR power over the binary half (about two input flips a
*               code, as random data gives)

VDD vdd 0 {vdd}
VXOR vddx 0 {vdd}

.subckt drv in out vdd vss
* driver with the strength of the latch's output NAND2
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 out in n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 n1 in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drv

* true (s) and inverted (sb) sources of each bit, edges of 50 ps
Vs0 s0 0 pwl(0n 0 22n 0 22.05n {vdd} 62n {vdd} 62.05n 0 102n 0 102.05n {vdd} 142n {vdd}
+ 142.05n 0 182n 0 182.05n {vdd} 222n {vdd} 222.05n 0 262n 0 262.05n {vdd} 302n {vdd}
+ 302.05n 0 342n 0 342.05n {vdd} 362n {vdd} 362.05n 0 382n 0 382.05n {vdd} 402n {vdd}
+ 402.05n 0 422n 0 422.05n {vdd} 442n {vdd} 442.05n 0 462n 0 462.05n {vdd} 482n {vdd}
+ 482.05n 0 502n 0 502.05n {vdd} 522n {vdd} 522.05n 0 542n 0 542.05n {vdd} 562n {vdd}
+ 562.05n 0 582n 0 582.05n {vdd} 602n {vdd} 602.05n 0 622n 0 622.05n {vdd} 642n {vdd}
+ 642.05n 0)
Vsb0 sb0 0 pwl(0n {vdd} 22n {vdd} 22.05n 0 62n 0 62.05n {vdd} 102n {vdd} 102.05n 0 142n 0
+ 142.05n {vdd} 182n {vdd} 182.05n 0 222n 0 222.05n {vdd} 262n {vdd} 262.05n 0 302n 0
+ 302.05n {vdd} 342n {vdd} 342.05n 0 362n 0 362.05n {vdd} 382n {vdd} 382.05n 0 402n 0
+ 402.05n {vdd} 422n {vdd} 422.05n 0 442n 0 442.05n {vdd} 462n {vdd} 462.05n 0 482n 0
+ 482.05n {vdd} 502n {vdd} 502.05n 0 522n 0 522.05n {vdd} 542n {vdd} 542.05n 0 562n 0
+ 562.05n {vdd} 582n {vdd} 582.05n 0 602n 0 602.05n {vdd} 622n {vdd} 622.05n 0 642n 0
+ 642.05n {vdd})
Vs1 s1 0 pwl(0n 0 42n 0 42.05n {vdd} 122n {vdd} 122.05n 0 202n 0 202.05n {vdd} 282n {vdd}
+ 282.05n 0 362n 0 362.05n {vdd} 402n {vdd} 402.05n 0 442n 0 442.05n {vdd} 482n {vdd}
+ 482.05n 0 522n 0 522.05n {vdd} 562n {vdd} 562.05n 0 602n 0 602.05n {vdd} 642n {vdd}
+ 642.05n 0)
Vsb1 sb1 0 pwl(0n {vdd} 42n {vdd} 42.05n 0 122n 0 122.05n {vdd} 202n {vdd} 202.05n 0 282n 0
+ 282.05n {vdd} 362n {vdd} 362.05n 0 402n 0 402.05n {vdd} 442n {vdd} 442.05n 0 482n 0
+ 482.05n {vdd} 522n {vdd} 522.05n 0 562n 0 562.05n {vdd} 602n {vdd} 602.05n 0 642n 0
+ 642.05n {vdd})
Vs2 s2 0 pwl(0n 0 82n 0 82.05n {vdd} 242n {vdd} 242.05n 0 402n 0 402.05n {vdd} 482n {vdd}
+ 482.05n 0 562n 0 562.05n {vdd} 642n {vdd} 642.05n 0)
Vsb2 sb2 0 pwl(0n {vdd} 82n {vdd} 82.05n 0 242n 0 242.05n {vdd} 402n {vdd} 402.05n 0 482n 0
+ 482.05n {vdd} 562n {vdd} 562.05n 0 642n 0 642.05n {vdd})
Vs3 s3 0 pwl(0n 0 162n 0 162.05n {vdd} 322n {vdd} 322.05n 0 482n 0 482.05n {vdd} 642n {vdd}
+ 642.05n 0)
Vsb3 sb3 0 pwl(0n {vdd} 162n {vdd} 162.05n 0 322n 0 322.05n {vdd} 482n {vdd} 482.05n 0 642n 0
+ 642.05n {vdd})

* Qi from the inverted source, QBi from the true source, each through 1 kohm
Rq0 sb0 gq0 1k
Rqb0 s0 gqb0 1k
Xdq0 gq0 q0 vdd 0 drv
Xdqb0 gqb0 qb0 vdd 0 drv
Rq1 sb1 gq1 1k
Rqb1 s1 gqb1 1k
Xdq1 gq1 q1 vdd 0 drv
Xdqb1 gqb1 qb1 vdd 0 drv
Rq2 sb2 gq2 1k
Rqb2 s2 gqb2 1k
Xdq2 gq2 q2 vdd 0 drv
Xdqb2 gqb2 qb2 vdd 0 drv
Rq3 sb3 gq3 1k
Rqb3 s3 gqb3 1k
Xdq3 gq3 q3 vdd 0 drv
Xdqb3 gqb3 qb3 vdd 0 drv

* SR latch cross gate and wire on every input wire
Cq0 q0 0 1f
Cqb0 qb0 0 1f
Cq1 q1 0 1f
Cqb1 qb1 0 1f
Cq2 q2 0 1f
Cqb2 qb2 0 1f
Cq3 q3 0 1f
Cqb3 qb3 0 1f

Xdut vddx 0 q0 qb0 q1 qb1 q2 qb2 q3 qb3 x hual_xor4
Cx x 0 3f

.control
save v(vdd) v(x) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) i(vxor)
tran 10p 662n
let vd = v(vdd)[0]
let vh = vd/2
* code sequence and its bits
compose code values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0
let c0 = code - 2*floor(code/2)
let c1 = floor(code/2) - 2*floor(code/4)
let c2 = floor(code/4) - 2*floor(code/8)
let c3 = floor(code/8)
let par = (c0 + c1 + c2 + c3) - 2*floor((c0 + c1 + c2 + c3)/2)
let ncode = length(code)

* parity check, X sampled 17 ns after each code's edge (code 0: at 19 ns)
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

* delays and glitches over every transition
let tpd1 = 0
let tpd2 = 0
let gmax = 0
let k = 1
while k < ncode
  let te = 20e-9*k + 2e-9
  let ta = te - 0.5e-9
  let tb = te + 5e-9
  let tref = 1
  if c0[k] ne c0[k-1]
    meas tran tq when v(q0)=$&vh cross=1 from=$&ta to=$&tb
    meas tran tqb when v(qb0)=$&vh cross=1 from=$&ta to=$&tb
    if tq lt tref
      let tref = tq
    end
    if tqb lt tref
      let tref = tqb
    end
  end
  if c1[k] ne c1[k-1]
    meas tran tq when v(q1)=$&vh cross=1 from=$&ta to=$&tb
    meas tran tqb when v(qb1)=$&vh cross=1 from=$&ta to=$&tb
    if tq lt tref
      let tref = tq
    end
    if tqb lt tref
      let tref = tqb
    end
  end
  if c2[k] ne c2[k-1]
    meas tran tq when v(q2)=$&vh cross=1 from=$&ta to=$&tb
    meas tran tqb when v(qb2)=$&vh cross=1 from=$&ta to=$&tb
    if tq lt tref
      let tref = tq
    end
    if tqb lt tref
      let tref = tqb
    end
  end
  if c3[k] ne c3[k-1]
    meas tran tq when v(q3)=$&vh cross=1 from=$&ta to=$&tb
    meas tran tqb when v(qb3)=$&vh cross=1 from=$&ta to=$&tb
    if tq lt tref
      let tref = tq
    end
    if tqb lt tref
      let tref = tqb
    end
  end
  let tw = te + 18e-9
  let win = (time gt te) * (time lt tw)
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

meas tran iall avg i(vxor) from=0 to=660e-9
meas tran ibin avg i(vxor) from=322e-9 to=642e-9
let power_uw = -iall*vd*1e6
let power_bin_uw = -ibin*vd*1e6
let tpd_single_max_ns = tpd1*1e9
let tpd_multi_max_ns = tpd2*1e9
let tpd_max_ns = tpd_single_max_ns
if tpd_multi_max_ns gt tpd_max_ns
  let tpd_max_ns = tpd_multi_max_ns
end
let glitch_max_v = gmax
let errors = nerr
echo "errors = $&errors"
echo "tpd_max_ns = $&tpd_max_ns"
echo "tpd_single_max_ns = $&tpd_single_max_ns"
echo "tpd_multi_max_ns = $&tpd_multi_max_ns"
echo "glitch_max_v = $&glitch_max_v"
echo "power_uw = $&power_uw"
echo "power_bin_uw = $&power_bin_uw"
.endc
.end
