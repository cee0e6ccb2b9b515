* Hual noise bench: input-referred noise at the metastable point, an estimate from .noise
VDD vdd 0 {vdd}
VPH1 p1s 0 {vdd}
RPH1 p1s ph1 1k
VPH1B p1bs 0 0
RPH1B p1bs ph1b 1k
VPH2 p2s 0 0
RPH2 p2s ph2 1k
VPH2B p2bs 0 {vdd}
RPH2B p2bs ph2b 1k
VPH2D p2ds 0 0
RPH2D p2ds ph2d 1k
XD vdd 0 ph1 ph1b ph2 ph2b ph2d a b q qb hual_es
CLQ q 0 3f
CLQB qb 0 3f
* the output latch decided, as it always is in equalization
.ic v(q)={vdd} v(qb)=0
* bench coupling on A and B; VIA is the .noise input and the .ac probe of C_A
VIA ia 0 dc 0 ac 1
RIA ia ra 1k
CIA ra a 1f
VIB ib 0 dc 0
RIB ib rb 1k
CIB rb b 1f
* AC current probe of the impedance at A (open at DC)
IPA 0 a dc 0 ac 0
.control
* each analysis makes a plot of its own: figures are echoed as they come
* supply current of the latch in equalization, from a transient that starts
* with the output latch decided: an operating point may settle on its
* metastable state, which never occurs in use
tran 10p 30n uic
meas tran iavg avg i(vdd) from=25n to=30n
let i_latch_ua = -iavg*1e6
if abs(v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]) lt v(vdd)[0]/2
  let i_latch_ua = 1e6
end
let i_inv_ua = i_latch_ua/2
echo "i_latch_ua = $&i_latch_ua"
echo "i_inv_ua = $&i_inv_ua"
op
let vm_v = v(a)
echo "vm_v = $&vm_v"
noise v(a,b) via dec 20 25e6 100e9
setplot noise2
let vn_mv = onoise_total*1e3
echo "vn_mv = $&vn_mv"
* C_A: the 1 fF bench capacitor against everything on A, at 10 GHz
ac lin 1 10e9 10e9
let ca_ff = 1/abs(v(a)) - 1
echo "ca_ff = $&ca_ff"
* gm and SE resistance: 1 A of AC into A, VIA at zero
alter via ac = 0
alter ipa ac = 1
ac lin 1 1e6 1e6
let gm_us = 1/abs(v(a))*1e6
let rse_kohm = abs(v(a) - v(xd.dl))/1e3
echo "gm_us = $&gm_us"
echo "rse_kohm = $&rse_kohm"
.endc
.end
