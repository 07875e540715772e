hyddcc_out_net block bench: R3, R4, the gain 1 + R4/R3 and the VCMREF load
* Figures: r3_kohm, r4_kohm, gain_net (1 + R4/R3), ivcm_ua (VCMREF load at a 1 V output swing).
* out is driven 1 V above VCMREF; fbn is left to the network. The network has no supply: vdd
* is fed only as the bench convention asks.
.param vcmref=1.65
vdd   vdd 0 {vdd}
vcm   vcmref 0 {vcmref}
vout  out 0 {vcmref + 1}
XN    out fbn vcmref 0 hyddcc_out_net
.control
op
let itot = -i(vout)
let frac = v(fbn) - v(vcmref)
let rtot = 1/itot
let r3_kohm = rtot*frac/1e3
let r4_kohm = rtot*(1 - frac)/1e3
let gain_net = 1/frac
let ivcm_ua = itot*1e6
echo "r3_kohm = $&r3_kohm"
echo "r4_kohm = $&r4_kohm"
echo "gain_net = $&gain_net"
echo "ivcm_ua = $&ivcm_ua"
.endc
.end
