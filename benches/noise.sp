hyddcc noise: input-referred noise density at 100 kHz, both 1 kOhm source resistors included
* .noise of V(out) against the positive input's source, over the differential gain of a
* separate AC run (1 V differential), gives the input-referred density. KLU is not selected
* (it breaks .noise). A second .noise on a lone 1 kOhm rppd (bulk and one end at ground, read
* across a 0 V source) checks that the kit's poly resistor makes thermal noise (F10):
* rppd_noise_ratio = its density over sqrt(4kTR) at the bench temperature.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 0.5
VIN inn_s 0 dc {vcm} ac 0.5 180
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* the lone resistor: 1 kOhm rppd from rn to ground, fed by a 1 A AC current source so that
* |V(rn)| reads its resistance and the .noise at rn its thermal density. BT reads the bench
* temperature for sqrt(4kTR).
IRN 0 rn dc 0 ac 1
XRN rn 0 0 rppd w=2u l=7.47u b=0
BT tc 0 V = temper
RT tc 0 1Meg
.control
ac lin 1 100k 100k
let ad = mag(v(out))
let rr = mag(v(rn))
let tk = 273.15 + real(v(tc))
noise v(out) VIP lin 1 100k 100k
let vn_100khz_nv = 1e9*onoise_spectrum/ac1.ad
echo "vn_100khz_nv = $&vn_100khz_nv"
noise v(rn) IRN lin 1 100k 100k
let rppd_noise_ratio = onoise_spectrum/sqrt(4*1.380649e-23*ac1.tk*ac1.rr)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
