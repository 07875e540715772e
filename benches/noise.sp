hyddcc noise: input-referred noise density at 100 kHz, both 1 kOhm source resistors included
* .noise of V(out) against the positive input's source, over the differential gain of a
* separate AC run (1 V differential), gives the input-referred density. KLU is not selected:
* ngspice does not run .noise with it (the noise row is at typical, where Sparse 1.3 converges).
* The rppd_noise bench checks that the kit's poly resistor makes thermal noise (F10).
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 0.5
VIN inn_s 0 dc {vcm} ac 0.5 180
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
.control
ac lin 1 100k 100k
let ad = mag(v(out))
noise v(out) VIP lin 1 100k 100k
let vn_100khz_nv = 1e9*onoise_spectrum/ac1.ad
echo "vn_100khz_nv = $&vn_100khz_nv"
.endc
.end
