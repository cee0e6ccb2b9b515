* Hual offset bench: residual offset of one entropy latch (hual_es), untrimmed.
* The flip point, referred to A-B at the instant SE opens, found by bisection
* in one ngspice run (benches/latch_flip.inc), each trial two cycles after a
* forced previous decision, taken both ways; offset_mv is their mean. A run
* is one mismatch sample. Also prints the raw trip-point difference d of the
* same sample (what the latch would show uncompensated), the memory of the
* previous decision and the gate node capacitance C_A.
.include $ROOT/benches/latch_fixture.inc
.include $ROOT/benches/latch_cal.inc
.include $ROOT/benches/latch_flip.inc
.control
let offset_mv = ($xp_s + $xm_s)/2
let memory_mv = ($xp_s - $xm_s)/2
let d_mv = $d_s
let ca_ff = $ca_s
let comp_ratio = offset_mv/d_mv
echo "offset_mv = $&offset_mv"
echo "memory_mv = $&memory_mv"
echo "d_mv = $&d_mv"
echo "ca_ff = $&ca_ff"
echo "tph1f_ns = $tph1f_s"
.endc
.end
