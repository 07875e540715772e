hyddcc headroom: Vds - Vdsat of every saturated device of the core and the bias cell
* The op bench's conditions; benches/headroom.py lists the devices from the netlist that is
* simulated (the drawn core's extraction) and puts one line a device in place of the marker.
.param vcm=1.65
.include header.spice
.include cells.spice
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 {vcm}
VIN inn_s 0 {vcm}
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU: with Sparse 1.3 the whole amplifier's operating point fails at slow_cold and fast_cold
* (every node NaN; NOTES.md entry 81)
.options klu
.control
op
let out_v = v(out)
echo "op_out_v = $&out_v"
echo "op_done = 1"
* devices
.endc
.end
