hyddcc op-amps, step response: rofb amp as a follower (3 pF; 3 pF + 4k + 100 pF), out amp at gain 6
* Figures: rofb_ovs_pct, rofb_ovs_tp_pct, rofb_ts_ns (to 1 % of a 0.2 V step, 3 pF),
* out_ovs_pct, out_ts_ns (to 1 % of a 1 V output step, 10 pF || 10 kOhm), out_sr_vus.
* Supplies from {vdd}; IREF stand-in 10 uA per ib; steps start at 200 ns.
.param vcmref=1.65
vdd   vdd 0 {vdd}
vcm   vcmref 0 {vcmref}
* rofb amp followers, 0.2 V step about VCMREF
vst   stp 0 dc {vcmref-0.1} pulse({vcmref-0.1} {vcmref+0.1} 200n 2n 2n 2u 5u)
iibe  vdd ibe 10u
XE    stp oute oute ibe vdd vdd 0 hyddcc_rofb_amp
cle   oute 0 3p
iibb  vdd ibb 10u
XB    stp outb outb ibb vdd vdd 0 hyddcc_rofb_amp
clb   outb 0 3p
rtb   outb tpb 4k
ctb   tpb 0 100p
* out amp at gain 6: 1/6 V step at inp (through the Z node's 17.5k) -> 1 V at out, 1.15 to 2.15 V
vso   sto 0 dc {vcmref-0.08333} pulse({vcmref-0.08333} {vcmref+0.08333} 200n 2n 2n 2u 5u)
rzo   sto zo 17.5k
iibo  vdd ibo 10u
XO    zo fbo outo ibo vdd vdd 0 hyddcc_out_amp
XNO   outo fbo vcmref 0 hyddcc_out_net
clo   outo 0 10p
rlo   outo 0 10k
.options method=gear
.control
tran 0.5n 2.1u
meas tran emax max v(oute) from=200n to=2.1u
meas tran efin find v(oute) at=2.05u
meas tran bmax max v(outb) from=200n to=2.1u
meas tran bfin find v(outb) at=2.05u
meas tran omax max v(outo) from=200n to=2.1u
meas tran ofin find v(outo) at=2.05u
meas tran ostart find v(outo) at=195n
let rofb_ovs_pct = 100*(emax - efin)/0.2
let rofb_ovs_tp_pct = 100*(bmax - bfin)/0.2
let out_ovs_pct = 100*(omax - ofin)/(ofin - ostart)
let erre = abs(v(oute) - efin)
meas tran te when erre=0.002 fall=last
let rofb_ts_ns = (te - 200n)*1e9
let erro = abs(v(outo) - ofin)
meas tran to when erro=0.01 fall=last
let out_ts_ns = (to - 200n)*1e9
let o20 = ostart + 0.2*(ofin - ostart)
let o80 = ostart + 0.8*(ofin - ostart)
meas tran t20 when v(outo)=o20 rise=1
meas tran t80 when v(outo)=o80 rise=1
let out_sr_vus = 0.6*(ofin - ostart)/(t80 - t20)/1e6
echo "rofb_ovs_pct = $&rofb_ovs_pct"
echo "rofb_ovs_tp_pct = $&rofb_ovs_tp_pct"
echo "rofb_ts_ns = $&rofb_ts_ns"
echo "out_ovs_pct = $&out_ovs_pct"
echo "out_ts_ns = $&out_ts_ns"
echo "out_sr_vus = $&out_sr_vus"
.endc
.end
