hyddcc mismatch: one seed a run: CMRR at 10 kHz, input-referred offset, X-referred errors, dIz
* dIz of each DDCC (F2) is its Z current less its X current at zero input. The currents are read
* across R1, R2, R1r and Rin with each resistor's own value at the operating point (r_dc of the
* kit's r3_cmc device), so this seed's resistor mismatch and the corner are counted.
.param vcm=1.65
.include cells/hyddcc_core.sp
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
let vos_out = v(out) - v(vcmref)
let r1 = @n.xdut.xamp.xgnet.xr1.nr1[r_dc]
* R2 and Rin are strings of units (17 and 5)
let r2 = 0
let r2 = r2 + @n.xdut.xamp.xgnet.xr2_1.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_2.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_3.nr1[r_dc]
let r2 = r2 + @n.xdut.xamp.xgnet.xr2_4.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_5.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_6.nr1[r_dc]
let r2 = r2 + @n.xdut.xamp.xgnet.xr2_7.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_8.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_9.nr1[r_dc]
let r2 = r2 + @n.xdut.xamp.xgnet.xr2_10.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_11.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_12.nr1[r_dc]
let r2 = r2 + @n.xdut.xamp.xgnet.xr2_13.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_14.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_15.nr1[r_dc]
let r2 = r2 + @n.xdut.xamp.xgnet.xr2_16.nr1[r_dc] + @n.xdut.xamp.xgnet.xr2_17.nr1[r_dc]
let r1r = @n.xdut.xamp.xgnet.xr1r.nr1[r_dc]
let rin = 0
let rin = rin + @n.xdut.xamp.xrnet.xrin_1.nr1[r_dc] + @n.xdut.xamp.xrnet.xrin_2.nr1[r_dc] + @n.xdut.xamp.xrnet.xrin_3.nr1[r_dc]
let rin = rin + @n.xdut.xamp.xrnet.xrin_4.nr1[r_dc] + @n.xdut.xamp.xrnet.xrin_5.nr1[r_dc]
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
