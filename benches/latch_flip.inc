* latch bench flip-point search, after latch_cal.inc
.control
* bisection: forced +F and -F (F = 20 mV), flip points in +-10 mV, to 20 uV.
* The decision is read on Q, or on the sign of A-B where the bench has set
* flip_on_pair to 1: at ss a decision that comes late in its phase leaves Q
* at the one before it, so only the pair shows its own flip point.
alterparam s1 = 20
alterparam s2 = 20
alterparam s4 = -20
set lop_s = -10
set hip_s = 10
set lom_s = -10
set him_s = 10
foreach it 1 2 3 4 5 6 7 8 9 10
  let xp = ($lop_s + $hip_s)/2
  let xm = ($lom_s + $him_s)/2
  set xp_s = $&xp
  set xm_s = $&xm
  alterparam s3 = $xp_s
  alterparam s5 = $xm_s
  reset
  tran 10p 120n 0 100p
  let vh = v(vddp)[0]/2
  let t3 = 3*20e-9 + $tph1f_s + 9e-9
  let t5 = 5*20e-9 + $tph1f_s + 9e-9
  let vab = v(a) - v(b)
  meas tran q3 find v(q) at=$&t3
  meas tran q5 find v(q) at=$&t5
  meas tran ab3 find vab at=$&t3
  meas tran ab5 find vab at=$&t5
  let up3 = q3 gt vh
  let up5 = q5 gt vh
  if $flip_on_pair eq 1
    let up3 = ab3 gt 0
    let up5 = ab5 gt 0
  end
  if up3
    set hip_s = $xp_s
  else
    set lop_s = $xp_s
  end
  if up5
    set him_s = $xm_s
  else
    set lom_s = $xm_s
  end
end
* a flip point beyond the bound keeps one end of its bracket unmoved: it is
* reported as 1e6 mV so that no figure can pass on it
let xp = ($lop_s + $hip_s)/2
let xm = ($lom_s + $him_s)/2
let inside = ($lop_s gt -10) * ($hip_s lt 10) * ($lom_s gt -10) * ($him_s lt 10)
if inside eq 0
  let xp = 1e6
  let xm = 1e6
end
set flip_inside_s = $&inside
set xp_s = $&xp
set xm_s = $&xm
.endc
