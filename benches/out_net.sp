hyddcc_out_net block bench: R4/R3 with one current through both
* 20 uA enters at out and leaves at VCMREF, as the output stage's current does with fbn at
* its virtual ground, so every unit carries the same voltage. The network has no supply: vdd
* sets VCMREF only.
vcm   vcmref 0 {vdd/2}
iout  0 out 20u
XN    out fbn vcmref 0 hyddcc_out_net
.control
set num_threads=1
op
let r3 = v(fbn) - v(vcmref)
let r4_r3 = (v(out) - v(fbn))/r3
let r3_kohm = r3/20u/1e3
echo "r4_r3 = $&r4_r3"
echo "r3_kohm = $&r3_kohm"
.endc
.end
