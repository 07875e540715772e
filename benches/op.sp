hyddcc op: the whole amplifier's operating point from scratch, as in the ac deck
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 {vcm}
VIN inn_s 0 {vcm}
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU: with Sparse 1.3 the whole amplifier's operating point fails at slow_cold and fast_cold
* (every node NaN; NOTES.md entry 81)
.options klu
.control
op

* read only once the operating point exists; op_post.py takes it as the end of the run
let out_v = v(out)
let iref_v = v(iref)
echo "op_out_v = $&out_v"
echo "op_iref_v = $&iref_v"
.endc
.end
