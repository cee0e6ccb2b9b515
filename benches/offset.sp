* Hual offset bench: residual offset of one entropy latch, untrimmed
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
echo "search_runs = $flip_runs_s"
.endc
.end
