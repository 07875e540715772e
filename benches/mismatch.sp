hyddcc mismatch: one seed a run: CMRR at 10 kHz, input-referred offset, X-referred errors, dIz
* dIz of each DDCC (F2) is its Z current less its X current at zero input. The currents are read
* across R1, R2, R1r and Rin with each resistor's own value at the operating point (r_dc of the
* kit's r3_cmc device), so this seed's resistor mismatch and the corner are counted.
* benches/mismatch.py runs it, with one line a resistor in place of the marker: the drawn
* networks' units are found by their nets, since extraction renumbers them.
.param vcm=1.65
.include header.spice
.include cells.spice
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 1
VIN inn_s 0 dc {vcm} ac 1
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU: with Sparse 1.3 the whole amplifier's operating point fails at slow_cold and fast_cold
* (every node NaN; NOTES.md entry 81)
.options klu
.control
op
echo "op_done = 1"
let vos_out = v(out) - v(vcmref)
* resistors
let ixm = (v(xdut.xamp.xm) - v(vcmref))/r1
let izm = (v(xdut.xamp.zm) - v(vcmref))/r2
let ixr = (v(xdut.xamp.xr) - v(vcmref))/r1r
let izr = (v(xdut.xamp.zr) - v(xdut.ns))/rin
echo "op_vos_out_v: $&vos_out"
echo "op_ixm: $&ixm"
echo "op_izm: $&izm"
echo "op_ixr: $&ixr"
echo "op_izr: $&izr"
echo "op_r2: $&r2"
echo "op_rin: $&rin"
ac dec 20 1k 10Meg
wrdata mm_cm.txt v(out) v(xdut.xamp.xm) v(xdut.xamp.xr) v(xdut.y3) v(xdut.xamp.mid) v(xdut.xamp.y1m) v(xdut.xamp.y2m)
alter @VIN[acmag] = 0.5
alter @VIN[acphase] = 180
alter @VIP[acmag] = 0.5
ac dec 20 1k 10Meg
wrdata mm_dm.txt v(out)
.endc
.end
