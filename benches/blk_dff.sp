* blk_dff: hual_dff capture, clock-to-Q, setup, hold and power
*
* D and CK each come from a pulse source through 1 kohm and a pair of kit
* inverters (W 0.42/0.84 um, L 0.15), as the XOR tree's restoring inverter
* drives D. CK carries CCK, the rest of the PH2B line (four latches' switches
* and wiring), and its last inverter has a 1.26 um PMOS for equal edges:
* 10-90% edges of about 0.18 ns at tt, 0.15 ns at ff and 0.3 ns at ss (slower
* than the generator's there, which only lengthens hold). ck_tr_ns and
* ck_tf_ns print them. Q carries the post-processor's 5 fF. The block has
* its own supply source VDD; the drivers have VDRV.
*
* Part 1, function and power: D toggles once per cycle (every capture
* differs from the one before), 12 cycles at 50 MHz. Q is read 4 ns after
* each CK rising edge (slave transparent) and 0.3 ns before the next one
* (slave holding, master transparent); a read that is not the captured D
* within 10% of the supply is an error. power_uw is VDD's average over 8
* whole cycles times the supply.
*
* Part 2, setup and hold by bisection in this run. The first CK edge
* (5 ns) captures the old value A; D moves to the new value B at T1 and back
* to A at T2. The second edge (25 ns) is the one tested. A third edge (45 ns)
* captures B again, so every measure always finds its crossing.
*   setup: T1 = 25 ns - ts, T2 after the run; pass when Q goes to B at the
*          second edge.
*   hold:  T1 = 15 ns, T2 = 25 ns + th, and D is B again from 35 ns; pass
*          when Q goes to B at the second edge and stays there.
* Pass criterion (both): the clock-to-Q delay at the second edge is at most
* 1.1 times its value with 5 ns of margin, and Q is at B within 10% of the
* supply 8 ns after the edge. The figures are the times between the 50%
* points of D and CK at the cell's pins, at the passing end of the bracket;
* both directions of D are searched, and the larger is printed.

.param dfun=1 dsrch=0 va=0 vb=1.8 t1=40n t2=60n t3=100n
.param cck=16f

VDD  vdd  0 {vdd}
VDRV vdrv 0 {vdd}

* ---- CK: pulse, 1 kohm, two kit inverters, PH2B line load
VCK  ckp 0 PULSE(0 {vdd} 5n 0.1n 0.1n 9.4n 20n)
RCK  ckp cki 1k
XPC1 ckm cki vdrv vdrv sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC1 ckm cki 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2 ck ckm vdrv vdrv sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC2 ck ckm 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CCK  ck 0 {cck}

* ---- D: two sources in series (function pattern and search pattern, each
* ---- switched by its scale), 1 kohm, two kit inverters
VDF  dp ds PULSE(0 {dfun*vdd} 19.9n 0.1n 0.1n 19.9n 40n)
VDS  ds 0  PWL(0 {dsrch*va} {t1} {dsrch*va} {t1+0.1n} {dsrch*vb} {t2} {dsrch*vb} {t2+0.1n} {dsrch*va} {t3} {dsrch*va} {t3+0.1n} {dsrch*vb})
RD   dp di 1k
XPD1 dm di vdrv vdrv sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND1 dm di 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 d dm vdrv vdrv sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND2 d dm 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- the block and its load
XDUT vdd 0 d ck q hual_dff
CQ   q 0 5f

.control
save v(vdd) v(d) v(ck) v(q) i(VDD)
* ================================================================ part 1
tran 5p 250n 0 20p
let vs = v(vdd)[0]
let vh = vs/2
set vsv = "$&vs"
let v10 = 0.1*vs
let v90 = 0.9*vs
meas tran ck_tr trig v(ck) val=$&v10 rise=2 targ v(ck) val=$&v90 rise=2
meas tran ck_tf trig v(ck) val=$&v90 fall=2 targ v(ck) val=$&v10 fall=2
let ck_tr_ns = ck_tr*1e9
let ck_tf_ns = ck_tf*1e9
meas tran iavg avg i(VDD) from=45n to=205n
let power_uw = -iavg*vs*1e6
let errors = 0
let k = 0
let expv = 0
while k lt 12
  let ta = 5n + 20n*k + 4n
  let tb = 5n + 20n*k + 19.7n
  meas tran qa find v(q) at=$&ta
  meas tran qb find v(q) at=$&tb
  let want = expv*vs
  if abs(qa - want) gt 0.1*vs
    let errors = errors + 1
  end
  if abs(qb - want) gt 0.1*vs
    let errors = errors + 1
  end
  let expv = 1 - expv
  let k = k + 1
end
* functional clock-to-Q, both directions (edges 1 and 2 of the pattern)
meas tran tcq_fr trig v(ck) val=$&vh rise=2 targ v(q) val=$&vh rise=1 td=20n
meas tran tcq_ff trig v(ck) val=$&vh rise=3 targ v(q) val=$&vh fall=1 td=40n
let tcq_fr_ns = tcq_fr*1e9
let tcq_ff_ns = tcq_ff*1e9
set errs = "$&errors"
set pwr = "$&power_uw"
set ckr = "$&ck_tr_ns"
set ckf = "$&ck_tf_ns"
set fr = "$&tcq_fr_ns"
set ff = "$&tcq_ff_ns"
* ================================================================ part 2
alterparam dfun=0
alterparam dsrch=1
* kind: 0 setup, 1 hold; dir: 0 D rises (A=0), 1 D falls (A=1)
foreach kind 0 1
  foreach dir 0 1
    if $dir = 0
      alterparam va=0
      alterparam vb=$vsv
    else
      alterparam va=$vsv
      alterparam vb=0
    end
    * lo: failing offset, hi: passing offset (at the sources, s); trial 0
    * is the 5 ns reference. Should hi never pass, the figure stays at the
    * reference's 5 ns and fails its budget, so a wrong bracket cannot pass.
    set lo = -1e-9
    set hi = 2e-9
    set it = 0
    while $it lt 13
      if $it = 0
        set x = 5e-9
      else
        let xv = ($lo + $hi)/2
        set x = "$&xv"
      end
      if $kind = 0
        let t1v = 25n - $x
        set t1s = "$&t1v"
        alterparam t1=$t1s
        alterparam t2=200n
        alterparam t3=300n
      else
        let t2v = 25n + $x
        set t2s = "$&t2v"
        alterparam t1=15n
        alterparam t2=$t2s
        alterparam t3=35n
      end
      reset
      echo "trial kind $kind dir $dir it $it offset $x"
      * maximum step off the round grid of the sources' breakpoints: a step
      * that divides them makes ngspice's breakpoint control fail (timestep
      * too small) at some offsets
      tran 2p 52n 0 5.0123p
      let vs = v(vdd)[0]
      let vh = vs/2
      meas tran tck when v(ck)=$&vh rise=2
      if $kind = 0
        meas tran tdx when v(d)=$&vh cross=1
      else
        meas tran tdx when v(d)=$&vh cross=2
      end
      if $dir = 0
        meas tran tq when v(q)=$&vh rise=1 td=24n
        let vb_now = vs
      else
        meas tran tq when v(q)=$&vh fall=1 td=24n
        let vb_now = 0
      end
      meas tran q33 find v(q) at=33n
      let tcq = tq - tck
      if $kind = 0
        let margin = tck - tdx
      else
        let margin = tdx - tck
      end
      if $it = 0
        set tref = "$&tcq"
        set mpass = "$&margin"
        set tpass = "$&tcq"
        let reftcq = tcq*1e9
        echo "reference kind $kind dir $dir: tcq_ns $&reftcq margin_s $&margin"
      else
        let okv = (tcq le 1.1*$tref) and (abs(q33 - vb_now) lt 0.1*vs)
        if okv
          set hi = $x
          set mpass = "$&margin"
          set tpass = "$&tcq"
        else
          set lo = $x
        end
      end
      let it1 = $it + 1
      set it = "$&it1"
    end
    let mres = $mpass*1e9
    let tres = $tpass*1e9
    let tref_ns = $tref*1e9
    if $kind = 0
      if $dir = 0
        set su_r = "$&mres"
        set tcq_r = "$&tref_ns"
      else
        set su_f = "$&mres"
        set tcq_f = "$&tref_ns"
      end
    else
      if $dir = 0
        set ho_r = "$&mres"
      else
        set ho_f = "$&mres"
      end
    end
    echo "search kind $kind dir $dir: boundary_ns $&mres tcq_at_boundary_ns $&tres bracket $lo $hi"
  end
end
let setup_ns = $su_r
if $su_f gt $su_r
  let setup_ns = $su_f
end
let hold_ns = $ho_r
if $ho_f gt $ho_r
  let hold_ns = $ho_f
end
let tcq_ns = $tcq_r
if $tcq_f gt $tcq_r
  let tcq_ns = $tcq_f
end
echo "ck_tr_ns = $ckr"
echo "ck_tf_ns = $ckf"
echo "tcq_fun_rise_ns = $fr"
echo "tcq_fun_fall_ns = $ff"
echo "tcq_rise_ns = $tcq_r"
echo "tcq_fall_ns = $tcq_f"
echo "setup_rise_ns = $su_r"
echo "setup_fall_ns = $su_f"
echo "hold_rise_ns = $ho_r"
echo "hold_fall_ns = $ho_f"
echo "errors = $errs"
echo "tcq_ns = $&tcq_ns"
echo "setup_ns = $&setup_ns"
echo "hold_ns = $&hold_ns"
echo "power_uw = $pwr"
.endc
.end
