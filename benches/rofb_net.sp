hyddcc_rofb_net block bench: Rf/Rin at equal currents
* ns is held at VCMREF as the amplifier's virtual ground holds it, and the same 10 uA flows
* through Rin and Rf, so every unit carries the same voltage. The network has no supply: vdd
* sets ns only.
vns   ns 0 {vdd/2}
izr   ns zr 10u
ifb   ns fb 10u
XN    zr ns fb 0 hyddcc_rofb_net
.control
set num_threads=1
op
let rin = v(zr) - v(ns)
let rf_rin = (v(fb) - v(ns))/rin
let rin_kohm = rin/10u/1e3
echo "rf_rin = $&rf_rin"
echo "rin_kohm = $&rin_kohm"
.endc
.end
