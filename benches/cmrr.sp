hyddcc cmrr: common-mode rejection at 1 MHz; X-referred errors of both DDCCs and VMID's transfer
* Run 1: both inputs move together by 1 V AC (common mode) about vcm. Run 2: the same
* differential drive as the ac bench. CMRR = |Ad/Acm| at 1 MHz. From run 1 also (F1, F4):
*   e_main = (V(xm) - V(y3))/Vcm(main inputs)  the main DDCC's error referred to X,
*   e_red  = (V(xr) - V(y3))/V(mid)            the redundant DDCC's, referred to its inputs,
*   k_mid  = V(mid)/Vcm(main inputs)           VMID's transfer of the common mode.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 1
VIN inn_s 0 dc {vcm} ac 1
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU: with Sparse 1.3 the whole amplifier's operating point fails at slow_cold and fast_cold
* (every node NaN; NOTES.md entry 81)
.options klu
.control
ac dec 40 1k 100Meg
wrdata cm_out.txt v(out) v(xdut.xamp.xm) v(xdut.xamp.xr) v(xdut.y3) v(xdut.xamp.mid) v(xdut.xamp.y1m) v(xdut.xamp.y2m)
alter VIN ac = 1
alter @VIN[acphase] = 180
alter VIP ac = 0.5
alter VIN ac = 0.5
ac dec 40 1k 100Meg
wrdata dm_out.txt v(out)
.endc
.end
