hyddcc_gain_net block bench: R2/R1 and R1r/R1 at equal currents
* The same 20 uA is drawn through R1, R1r and R2, as alpha = 1 makes it in the amplifier, so
* every unit carries the same voltage. The network has no supply: vdd sets VCMREF only.
vcm   vcmref 0 {vdd/2}
ixm   vcmref xm 20u
ixr   vcmref xr 20u
izm   vcmref zm 20u
XN    xm zm xr vcmref 0 hyddcc_gain_net
.control
set num_threads=1
op
let r1 = v(xm) - v(vcmref)
let r2_r1 = (v(zm) - v(vcmref))/r1
let r1r_r1 = (v(xr) - v(vcmref))/r1
let r1_kohm = r1/20u/1e3
echo "r2_r1 = $&r2_r1"
echo "r1r_r1 = $&r1r_r1"
echo "r1_kohm = $&r1_kohm"
.endc
.end
