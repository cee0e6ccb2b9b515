* blk_dff: hual_dff capture, clock-to-Q, setup, hold and power
.param dfun=1 dsrch=0 va=0 vb=1.8 t1=40n t2=60n t3=100n

VDD  vdd  0 {vdd}
VDRV vdrv 0 {vdd}

* clock through 1 kohm, a predriver and a copy of the generator's PH2B driver,
* loaded with the rest of the PH2B line (four drawn latches and 60 um of wire)
VCK  ckp 0 PULSE(0 {vdd} 5n 0.1n 0.1n 9.4n 20n)
RCK  ckp cki 1k
XPC1 ckm cki vdrv vdrv sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC1 ckm cki 0 0 sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XPC2 ck ckm vdrv vdrv sky130_fd_pr__pfet_01v8 W=2.8 L=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XNC2 ck ckm 0 0 sky130_fd_pr__nfet_01v8 W=1.15 L=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
CCK  ck 0 {12.3f + 15f*sw_fox_cap}

* data, the function and search patterns in series, each switched by its
* scale, through 1 kohm and two kit inverters of the XOR tree's output strength
VDF  dp ds PULSE(0 {dfun*vdd} 19.9n 0.1n 0.1n 19.9n 40n)
VDS  ds 0  PWL(0 {dsrch*va} {t1} {dsrch*va} {t1+0.1n} {dsrch*vb} {t2} {dsrch*vb} {t2+0.1n} {dsrch*va} {t3} {dsrch*va} {t3+0.1n} {dsrch*vb})
RD   dp di 1k
XPD1 dm di vdrv vdrv sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND1 dm di 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 d dm vdrv vdrv sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND2 d dm 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWX  d 0 {2.5f*sw_fox_cap}

XDUT vdd 0 d ck q hual_dff

* RAW load, 50 um of wire and the D-pin inverter of the post-processor's input
* flip-flop (dfxtp_1)
CWRAW q 0 {12.5f*sw_fox_cap}
XPPP pp q vdrv vdrv sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPN pp q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CPP  pp 0 1f

.control
save v(vdd) v(d) v(ck) v(q) i(VDD)

* function and power
* D toggles every cycle, and Q is read 4 ns after each rising CK edge and
* 0.3 ns before the next one. The truncation-error tolerance, not the
* maximum step, keeps the edges to about a picosecond.
option trtol=1
tran 5p 250n 0 200.123p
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

* setup and hold: the CK edge at 5 ns takes the old value A, the one at
* 25 ns is tested. D moves to B at t1 and back to A at t2. A trial passes
* when Q is past half the supply toward B within 1.1 times the reference
* clock-to-Q (D moved 5 ns before the edge) and still at B 8 ns after it.
* The boundary is bracketed from an offset of 0 in steps that double from
* 46.9 ps, then bisected to 2.93 ps, the resolution of a plain bisection
* from -1 to 2 ns in ten trials; -1 ns is taken to fail, as there.
alterparam dfun=0
alterparam dsrch=1
set res = 2.9296875e-12
set step0 = 4.6875e-11
* kind: 0 setup, 1 hold; dir: 0 D rises, 1 D falls
foreach kind 0 1
  foreach dir 0 1
    if $dir = 0
      alterparam va=0
      alterparam vb=$vsv
    else
      alterparam va=$vsv
      alterparam vb=0
    end
    * phase 0: the 5 ns reference; should nothing pass, the figure stays at
    * its 5 ns and fails its budget. 1: offset 0; 2: doubling steps away
    * from it until the side changes; 3: bisection.
    set lo = -1e-9
    set hi = 2e-9
    set phase = 0
    set x = 5e-9
    set it = 0
    while $phase lt 4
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
      * reset drops the save list
      save v(vdd) v(d) v(ck) v(q)
      echo "trial kind $kind dir $dir it $it offset $x"
      * the maximum step stays off the sources' round breakpoints, where
      * ngspice's breakpoint control fails with a timestep too small
      tran 2p 34n 0 20.0123p
      let vs = v(vdd)[0]
      let vh = vs/2
      meas tran tck when v(ck)=$&vh rise=2
      if $kind = 0
        meas tran tdx when v(d)=$&vh cross=1
      else
        meas tran tdx when v(d)=$&vh cross=2
      end
      if $kind = 0
        let margin = tck - tdx
      else
        let margin = tdx - tck
      end
      meas tran q33 find v(q) at=33n
      let okv = 1
      if $phase gt 0
        let tw = tck + 1.1*$tref
        meas tran qw find v(q) at=$&tw
        if $dir = 0
          let okv = (qw gt vh) and (abs(q33 - vs) lt 0.1*vs)
        else
          let okv = (qw lt vh) and (abs(q33) lt 0.1*vs)
        end
      end
      if okv
        if $dir = 0
          meas tran tq when v(q)=$&vh rise=1 td=24n
        else
          meas tran tq when v(q)=$&vh fall=1 td=24n
        end
        let tcq = tq - tck
      end
      if $phase = 0
        set tref = "$&tcq"
        set mpass = "$&margin"
        set tpass = "$&tcq"
        let reftcq = tcq*1e9
        echo "reference kind $kind dir $dir: tcq_ns $&reftcq margin_s $&margin"
        set phase = 1
        set x = 0
      else
        if okv
          set hi = $x
          set mpass = "$&margin"
          set tpass = "$&tcq"
        else
          set lo = $x
        end
        if $phase = 1
          if okv
            set sgn = -1
          else
            set sgn = 1
          end
          set span = $step0
          set phase = 2
        else
          if $phase = 2
            if (okv and ($sgn lt 0)) or ((not okv) and ($sgn gt 0))
              let spanv = 2*$span
              set span = "$&spanv"
            else
              set phase = 3
            end
          end
        end
        if $phase = 2
          let xv = $sgn*$span
          if (xv le $lo) or (xv ge $hi)
            set phase = 3
          else
            set x = "$&xv"
          end
        end
        if $phase = 3
          let width = $hi - $lo
          if width le 1.01*$res
            set phase = 4
          else
            let xv = ($lo + $hi)/2
            set x = "$&xv"
          end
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

* worst of both directions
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
