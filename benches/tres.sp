* Hual tres bench: time to full level after a 0.2 mV imbalance
.include $ROOT/benches/latch_fixture.inc
.include $ROOT/benches/latch_cal.inc
.control
set flip_on_pair = 1
.endc
.include $ROOT/benches/latch_flip.inc
.control
* 0.2 mV past the flip point, each decision against the one before it
let x3 = $xm_s + 0.2
let x5 = $xp_s - 0.2
if $flip_inside_s eq 0
  let x3 = 0
  let x5 = 0
end
set x3_s = $&x3
set x5_s = $&x5
alterparam s1 = 20
alterparam s2 = -20
alterparam s3 = $x3_s
alterparam s4 = 20
alterparam s5 = $x5_s
reset
save v(vddp) v(a) v(b) v(q) v(ph2) v(ph2d) v(xd.alow) v(xd.blow)
* on to the end of the fifth cycle's evaluation, about 121 ns
tran 10p 122n 0 100p
let vdd0 = v(vddp)[0]
let vh = vdd0/2
let v90 = 0.9*vdd0
let dab = abs(v(a) - v(b))

* waveform for the datasheet, written to the run folder
set wr_singlescale
set wr_vecnames
wrdata regeneration.txt dab v(ph2) v(ph2d) v(a) v(b) v(vddp)

let t3 = 3*20e-9 + $tph1f_s
let t5 = 5*20e-9 + $tph1f_s

* edges at the cell
meas tran tp3 when v(ph2)=$&vh rise=1 from=$&t3
meas tran tp5 when v(ph2)=$&vh rise=1 from=$&t5
meas tran tf3 when v(ph2d)=$&vh rise=1 from=$&t3
meas tran tf5 when v(ph2d)=$&vh rise=1 from=$&t5

* growth, within the phase; a decision that does not get there reads its end
let tg3 = t3 + 10e-9
let tg5 = t5 + 10e-9
let td3 = t3 + 10e-9
let td5 = t5 + 10e-9
let te3 = t3 + 10e-9
let te5 = t5 + 10e-9
meas tran tg3 when dab=30m rise=1 from=$&tp3 to=$&tg3
meas tran tg5 when dab=30m rise=1 from=$&tp5 to=$&tg5
meas tran td3 when dab=$&v90 rise=1 from=$&tp3 to=$&td3
meas tran td5 when dab=$&v90 rise=1 from=$&tp5 to=$&td5

* output enable: the resolution detector of the side that lost
meas tran te3 when v(xd.blow)=$&vh rise=1 from=$&tp3 to=$&te3
meas tran te5 when v(xd.alow)=$&vh rise=1 from=$&tp5 to=$&te5
meas tran de3 find dab at=$&te3
meas tran de5 find dab at=$&te5

* the pair's decisions, 9 ns after the steps
let t3q = t3 + 9e-9
let t5q = t5 + 9e-9
let sab = v(a) - v(b)
meas tran ab3 find sab at=$&t3q
meas tran ab5 find sab at=$&t5q

let tres_up = (td3 - tp3)*1e9
let tres_dn = (td5 - tp5)*1e9
let tres_ns = tres_up
let ph2d_ns = (tf3 - tp3)*1e9
let grow_ns = (tg3 - tf3)*1e9
let full_ns = (td3 - tg3)*1e9
if tres_dn gt tres_up
  let tres_ns = tres_dn
  let ph2d_ns = (tf5 - tp5)*1e9
  let grow_ns = (tg5 - tf5)*1e9
  let full_ns = (td5 - tg5)*1e9
end
let ph2e_dab_mv = 1e3*de3
if de5 lt de3
  let ph2e_dab_mv = 1e3*de5
end

* both decisions must go the way of the imbalance, from a flip point inside the search
if (ab3 lt 0) + (ab5 gt 0) + ($flip_inside_s eq 0) gt 0
  let tres_ns = 100
  let ph2e_dab_mv = 0
end
echo "tres_ns = $&tres_ns"
echo "tres_up_ns = $&tres_up"
echo "tres_dn_ns = $&tres_dn"
echo "ph2d_ns = $&ph2d_ns"
echo "grow_ns = $&grow_ns"
echo "full_ns = $&full_ns"
echo "ph2e_dab_mv = $&ph2e_dab_mv"
echo "flip_mv = $xp_s"
.endc
.end
