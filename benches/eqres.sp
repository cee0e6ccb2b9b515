* Hual eqres bench: differential equalize residual from the previous decision
.include $ROOT/benches/latch_fixture.inc
.include $ROOT/benches/latch_cal.inc
.control
alterparam s1 = 20
alterparam s2 = -20
alterparam s3 = 0
alterparam s4 = 0
alterparam s5 = 0
reset
save v(vddp) v(a) v(b) v(q) v(xd.dl) v(xd.dr)
tran 10p 75n 0 100p
let vh = v(vddp)[0]/2
let dab = v(a) - v(b)
let dadl = v(a) - v(xd.dl)
let dbdr = v(b) - v(xd.dr)
* decisions of the forcing cycles, read 9 ns after their steps, ahead of the capture edge
let t1q = 1*20e-9 + $tph1f_s + 9e-9
let t2q = 2*20e-9 + $tph1f_s + 9e-9
meas tran q1 find v(q) at=$&t1q
meas tran q2 find v(q) at=$&t2q
* ends of the equalizations after them, ahead of the first coupling of the PH1 edge
let t2e = 2*20e-9 + $tph1f_s - 500e-12
let t3e = 3*20e-9 + $tph1f_s - 500e-12
meas tran dp find dab at=$&t2e
meas tran dm find dab at=$&t3e
meas tran adl2 find dadl at=$&t2e
meas tran adl3 find dadl at=$&t3e
meas tran bdr2 find dbdr at=$&t2e
meas tran bdr3 find dbdr at=$&t3e
let residual_uv = abs(dp - dm)/2*1e6
let decided = (q1 gt vh) * (q2 lt vh)
let equalized = (abs(adl2) lt 1e-3) * (abs(adl3) lt 1e-3) * (abs(bdr2) lt 1e-3) * (abs(bdr3) lt 1e-3)
if decided * equalized eq 0
  let residual_uv = 1e6
end
let eq_offset_uv = (dp + dm)/2*1e6
let a_dl_uv = max(abs(adl2), abs(adl3))*1e6
let b_dr_uv = max(abs(bdr2), abs(bdr3))*1e6
echo "residual_uv = $&residual_uv"
echo "decided_both = $&decided"
echo "equalized = $&equalized"
echo "eq_offset_uv = $&eq_offset_uv"
echo "a_dl_uv = $&a_dl_uv"
echo "b_dr_uv = $&b_dr_uv"
.endc
.end
