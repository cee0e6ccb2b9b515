* latch bench flip-point search, after latch_cal.inc
.control
* bisection: forced +F and -F (F = 20 mV), flip points in +-10 mV, to 20 uV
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
  meas tran q3 find v(q) at=$&t3
  meas tran q5 find v(q) at=$&t5
  if q3 gt vh
    set hip_s = $xp_s
  else
    set lop_s = $xp_s
  end
  if q5 gt vh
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
