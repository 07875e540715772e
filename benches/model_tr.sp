hyddcc model: the amplifier on transistors, differential and common-mode responses
* The same bench conditions as the ac and cmrr benches, in the model bench's folder.
.param vcm=1.65
.include header.spice
.include cells.spice
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 0
VIN inn_s 0 dc {vcm} ac 0
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU: with Sparse 1.3 the whole amplifier's operating point fails at slow_cold and fast_cold
* (every node NaN; NOTES.md entry 81)
.options klu
.control
op
echo "op_done = 1"
alter vip acmag=1
alter vin acmag=1
ac dec 20 1k 100meg
wrdata tr_cm.txt v(out)
alter vip acmag=0.5
alter vin acmag=0.5
alter @vin[acphase] = 180
ac dec 20 1k 100meg
wrdata tr_dm.txt v(out)
.endc
.end
