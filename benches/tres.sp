* Hual tres bench: resolution time of one entropy latch for a 0.2 mV
* imbalance. On benches/latch_fixture.inc: the flip point is found after a
* forced decision each way (benches/latch_flip.inc), then one run applies it
* +0.2 mV after a forced -F (cycle 3) and -0.2 mV after a forced +F (cycle 5),
* so that each decision goes against the previous one. tres_ns is the later
* of the two times from PH2 rising at the cell to |A-B| reaching 90% of VDD.
.include $ROOT/benches/latch_fixture.inc
.include $ROOT/benches/latch_cal.inc
.include $ROOT/benches/latch_flip.inc
.control
let x3 = $xm_s + 0.2
let x5 = $xp_s - 0.2
set x3_s = $&x3
set x5_s = $&x5
alterparam s1 = 20
alterparam s2 = -20
alterparam s3 = $x3_s
alterparam s4 = 20
alterparam s5 = $x5_s
reset
tran 10p 120n 0 100p
let vdd0 = v(vddp)[0]
let vh = vdd0/2
let v90 = 0.9*vdd0
let dab = abs(v(a) - v(b))
let t3 = 3*20e-9 + $tph1f_s
let t5 = 5*20e-9 + $tph1f_s
meas tran tp3 when v(ph2)=$&vh rise=1 from=$&t3
meas tran tp5 when v(ph2)=$&vh rise=1 from=$&t5
* a decision that never reaches 90% leaves these at the end of the phase
let td3 = t3 + 10e-9
let td5 = t5 + 10e-9
meas tran td3 when dab=$&v90 rise=1 from=$&tp3
meas tran td5 when dab=$&v90 rise=1 from=$&tp5
let t3q = t3 + 7e-9
let t5q = t5 + 7e-9
meas tran q3 find v(q) at=$&t3q
meas tran q5 find v(q) at=$&t5q
let tres_up = (td3 - tp3)*1e9
let tres_dn = (td5 - tp5)*1e9
let tres_ns = tres_up
if tres_dn gt tres_up
  let tres_ns = tres_dn
end
* both decisions must go the way of the imbalance
if (q3 lt vh) + (q5 gt vh) gt 0
  let tres_ns = 100
end
echo "tres_ns = $&tres_ns"
echo "tres_up_ns = $&tres_up"
echo "tres_dn_ns = $&tres_dn"
echo "flip_mv = $xp_s"
.endc
.end
