* latch bench calibration: PH1 falling at the cell, source volts per mV of A-B, d and C_A
.control
set flip_on_pair = 0
save v(vddp) v(a) v(b) v(q) v(ph1) v(ph2) v(xd.dl) v(xd.dr)
* run 1: PH1 falling at the cell in cycle 1
alterparam s1 = 8
alterparam s2 = 20
tran 10p 35n 0 100p
let vh = v(vddp)[0]/2
meas tran tph1 when v(ph1)=$&vh fall=1 from=20n
let tph1f_new = tph1 - 20e-9
set tph1f_s = $&tph1f_new
alterparam tph1f = $tph1f_s
reset
* reset drops the save list
save v(vddp) v(a) v(b) v(q) v(ph1) v(ph2) v(xd.dl) v(xd.dr)
* run 2: a step of nominally 8 mV in cycle 1 (kc = 0.08 per volt)
tran 10p 35n 0 100p
let tc = 20e-9 + $tph1f_s
let t_eq = tc - 300e-12
let t_pre = tc - 10e-12
let t_post = tc + 70e-12
let dab = v(a) - v(b)
meas tran deq find dab at=$&t_eq
meas tran dpre find dab at=$&t_pre
meas tran dpost find dab at=$&t_post
* applied A-B per source volt: 1 fF over (C_A + 1 fF)
let kv = (dpost - dpre)/(8e-3/0.08)
let kc_new = kv
let ca_new = 1/kv - 1
let d_new = deq*1e3
set kc_s = $&kc_new
set ca_s = $&ca_new
set d_s = $&d_new
alterparam kc = $kc_s
.endc
