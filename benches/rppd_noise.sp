hyddcc rppd_noise: thermal noise of the kit's rppd in .noise
* A lone 1 kOhm rppd, fed by a 1 A AC current source so that |V(rn)| reads its resistance and the
* .noise at rn its thermal density. BT reads the bench temperature for sqrt(4kTR). It runs apart
* from the amplifier because, in the noise deck, it broke the amplifier's operating point at
* fast_cold.
VDD vdd 0 {vdd}
IRN 0 rn dc 0 ac 1
XRN rn 0 0 rppd w=2u l=7.47u b=0
BT tc 0 V = temper
RT tc 0 1Meg
.control
ac lin 1 100k 100k
let rr = mag(v(rn))
let tk = 273.15 + real(v(tc))
noise v(rn) IRN lin 1 100k 100k
let rppd_noise_ratio = onoise_spectrum/sqrt(4*1.380649e-23*ac1.tk*ac1.rr)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
