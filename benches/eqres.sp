* Hual eqres bench: residual of the previous decision at the start of the next
.include $ROOT/benches/latch_fixture.inc
.include $ROOT/benches/latch_cal.inc
.control
* guards: the forcing cycles decide both ways and the pair equalizes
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
let decided = (q1 gt vh) * (q2 lt vh)
let equalized = (abs(adl2) lt 1e-3) * (abs(adl3) lt 1e-3) * (abs(bdr2) lt 1e-3) * (abs(bdr3) lt 1e-3)
set decided_s = $&decided
set equalized_s = $&equalized
let end_uv = abs(dp - dm)/2*1e6
let eq_offset_uv = (dp + dm)/2*1e6
let a_dl_uv = max(abs(adl2), abs(adl3))*1e6
let b_dr_uv = max(abs(bdr2), abs(bdr3))*1e6
echo "decided_both = $&decided"
echo "equalized = $&equalized"
echo "end_uv = $&end_uv"
echo "eq_offset_uv = $&eq_offset_uv"
echo "a_dl_uv = $&a_dl_uv"
echo "b_dr_uv = $&b_dr_uv"
.endc
.include $ROOT/benches/latch_flip.inc
.control
* The residual is half the shift of the flip point with the last decision,
* in A-B where the steps land, at PH1's fall, as every imbalance here is.
* A-B at the end of equalization (end_uv) leaves out what reaches the pair
* after SE opens.
let residual_uv = abs($xp_s - $xm_s)/2*1e3
if $decided_s * $equalized_s * $flip_inside_s eq 0
  let residual_uv = 1e6
end
if $xp_s ge 1e6
  let residual_uv = 1e6
end
let memory_uv = ($xp_s - $xm_s)/2*1e3
echo "residual_uv = $&residual_uv"
echo "memory_uv = $&memory_uv"
echo "search_runs = $flip_runs_s"
.endc
.end
