hyddcc ac: differential gain at 10 kHz and -3 dB bandwidth
* The amplifier (top level hyddcc, loops closed, normal mode) with a 1 V AC differential input
* split +-0.5 V about vcm. alpha (F5) is the alpha bench's: a bare core beside the amplifier in
* one deck made the operating point fail to converge (NOTES.md).
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 0.5
VIN inn_s 0 dc {vcm} ac 0.5 180
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU: with Sparse 1.3 the whole amplifier's operating point fails at slow_cold and fast_cold
* (every node NaN; NOTES.md entry 81)
.options klu
.control
ac dec 40 1k 1G
wrdata ac_out.txt v(out)
.endc
.end
