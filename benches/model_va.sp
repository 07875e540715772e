hyddcc model: the Verilog-A model in the amplifier's bench conditions
* model_card.spice holds the parameters fitted at this corner; hyddcc.osdi is compiled into the
* same folder from model/hyddcc.va.
.param vcm=1.65
.include header.spice
.include model_card.spice
VDD vdd 0 {vdd}
VCMREF vcmref 0 1.65
VIP inp_s 0 dc {vcm} ac 0
VIN inn_s 0 dc {vcm} ac 0
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
NA inp inn out vcmref vdd 0 hyddcc_fit
.control
pre_osdi hyddcc.osdi
op
echo "op_done = 1"
alter vip acmag=1
alter vin acmag=1
ac dec 20 1k 100meg
wrdata md_cm.txt v(out)
alter vip acmag=0.5
alter vin acmag=0.5
alter @vin[acphase] = 180
ac dec 20 1k 100meg
wrdata md_dm.txt v(out)
.endc
.end
