hyddcc_out_amp alone: open-loop gain and unity-gain frequency in its use
* Load as in the output stage: 10 pF || 10 kOhm to vss and R3 + R4 (60 kOhm) to VCMREF.
* DC is closed through 1 GH from out to inn, the AC drive enters inn through 1 F.
.param vcmref=1.65
vdd   vdd 0 {vdd}
vcm   vcmref 0 {vcmref}
iib   vdd ib 10u
XA    vcmref fb out ib vdd vdd 0 hyddcc_out_amp
lbrk  out fb 1g
cbrk  fb drive 1
vac   drive 0 dc 0 ac 1
cl    out 0 10p
rl    out 0 10k
rnet  out vcmref 60k

.control
op
let vout_q = v(out)
echo "vout_q = $&vout_q"
ac dec 40 1k 1g
let adb = db(-v(out)/v(fb))
meas ac a0_db find adb at=1k
meas ac ugf when adb=0
let ugf_mhz = ugf/1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
