hyddcc mismatch: one seed a run: CMRR at 10 kHz, input-referred offset, X-referred errors, dIz
* The same amplifier and conditions as the ac and cmrr benches, with the kit's mismatch models
* (signoff sets the seed). Operating point: V(out) - V(vcmref), referred to the input by this
* seed's own gain at 10 kHz, is the offset. dIz of each DDCC (F2) is its Z current less alpha
* times its X current at zero input, read across R2 (main) and Rin (redundant, into the virtual
* ground ns) with their nominal values, and across R1, R1r.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 1
VIN inn_s 0 dc {vcm} ac 1
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
.control
op
let vos_out = v(out) - v(vcmref)
let ixm = (v(xdut.xamp.xm) - v(vcmref))/1k
let izm = (v(xdut.xamp.zm) - v(vcmref))/17.5k
let ixr = (v(xdut.xamp.xr) - v(vcmref))/1k
let izr = (v(xdut.xamp.zr) - v(xdut.ns))/60k
echo "op_vos_out_v: $&vos_out"
echo "op_ixm: $&ixm"
echo "op_izm: $&izm"
echo "op_ixr: $&ixr"
echo "op_izr: $&izr"
ac dec 20 1k 10Meg
wrdata mm_cm.txt v(out) v(xdut.xamp.xm) v(xdut.xamp.xr) v(xdut.y3) v(xdut.xamp.mid) v(xdut.xamp.y1m) v(xdut.xamp.y2m)
alter @VIN[acmag] = 0.5
alter @VIN[acphase] = 180
alter @VIP[acmag] = 0.5
ac dec 20 1k 10Meg
wrdata mm_dm.txt v(out)
.endc
.end
