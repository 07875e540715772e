hyddcc_divider bench: arm resistance, VMID load, k = V(mid)/Vcm at 1 MHz
* The divider's mid drives a redundant DDCC's Y1 and Y2 (its real load); inputs
* driven by ideal sources at vcm (the 1 kOhm source resistors are in the top benches).
.param vcm=1.65
Vdd vdd 0 {vdd}
Vcmr vcmref 0 1.65
Iib 0 ib 10u
Vp inp 0 {vcm}
Vn inn inn0 0
Vnl inn0 inp 0
X1 inp inn mid 0 hyddcc_divider
X2 mid mid vcmref x z ib vdd 0 hyddcc_ddcc
Rx x vcmref 1k
Vz z vcmref 0
* load replica: a second DDCC whose Y1, Y2 are driven from an ideal source, for C_mid
Iib2 0 ib2 10u
Vmid2 mid2 0 {vcm}
X3 mid2 mid2 vcmref x3 z3 ib2 vdd 0 hyddcc_ddcc
Rx3 x3 vcmref 1k
Vz3 z3 vcmref 0
.control
set num_threads=1
op
* arm resistance from a 10 mV differential step
alter vnl dc = -0.01
op
let rarm_kohm = 0.005/abs(i(vn))/1000
echo "rarm_kohm = $&rarm_kohm"
alter vnl dc = 0
* common mode on both inputs
alter vp ac = 1
alter vmid2 ac = 1
ac lin 3 10k 1meg
let k = v(mid)
let kmag = mag(k)
let kph = 180/pi*cph(k)
let err = mag(1-k)
let cmid = abs(imag(i(vmid2)))/(2*pi*frequency)
meas ac k_mag_1mhz find kmag at=1meg
meas ac k_ph_1mhz_deg find kph at=1meg
meas ac kerr_1mhz find err at=1meg
meas ac cmid_1mhz find cmid at=1meg
let one_minus_k_1mhz_pct = kerr_1mhz*100
let cmid_pf = cmid_1mhz*1e12
echo "k_mag_1mhz = $&k_mag_1mhz"
echo "k_ph_1mhz_deg = $&k_ph_1mhz_deg"
echo "one_minus_k_1mhz_pct = $&one_minus_k_1mhz_pct"
echo "cmid_pf = $&cmid_pf"
.endc
.end
