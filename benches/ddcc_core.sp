hyddcc_core bench: VMID transfer k, both DDCCs' common-mode errors, Y3 load, supply
* inp, inn through 1 kOhm source resistors; y1m, y2m tied to inp, inn (S1 is at the top).
* xm, xr into R1 = R1r = 1 kOhm to VCMREF; zm, zr held at VCMREF (zr's 60 kOhm feeds a
* virtual ground at VCMREF); y3 held at VCMREF by Vy3.
.include cells/hyddcc_core.sp
.param vcm=1.65
Vdd vdd 0 {vdd}
Vcmr vcmref 0 1.65
Iibm 0 ibm 10u
Iibr 0 ibr 10u
Vcm scm 0 {vcm}
Evp sp scm vdp 0 0.5
Evn sn scm vdp 0 -0.5
Vvd vdp 0 0
Rsp sp inp 1k
Rsn sn inn 1k
Vy3 y3 vcmref 0
Rxm xm vcmref 1k
Rxr xr vcmref 1k
Vzm zm vcmref 0
Vzr zr vcmref 0
XC inp inn mid inp inn y3 xm zm xr zr ibm ibr vdd vdd 0 hyddcc_core
.control
set num_threads=1
op
let idd_core_ma = -i(vdd)*1000
let vmid_mv = (v(mid)-v(scm))*1000
let izm_ua = i(vzm)*1e6
let izr_ua = i(vzr)*1e6
echo "idd_core_ma = $&idd_core_ma"
echo "vmid_minus_vcm_mv = $&vmid_mv"
echo "izm_ua = $&izm_ua"
echo "izr_ua = $&izr_ua"
* common mode at the sources
alter vcm ac = 1
ac dec 20 1k 10meg
let k = v(mid)/v(scm)
let kerr = mag(1-k)
let kph = 180/pi*cph(k)
let edbm = db(v(xm)/v(scm))
let edbr = db(v(xr)/v(scm))
meas ac kerr_1m find kerr at=1meg
meas ac k_ph_1mhz_deg find kph at=1meg
meas ac e_main_10khz_db find edbm at=10k
meas ac e_main_1mhz_db find edbm at=1meg
meas ac e_red_10khz_db find edbr at=10k
meas ac e_red_1mhz_db find edbr at=1meg
let one_minus_k_1mhz_pct = kerr_1m*100
echo "one_minus_k_1mhz_pct = $&one_minus_k_1mhz_pct"
echo "k_ph_1mhz_deg = $&k_ph_1mhz_deg"
echo "e_main_10khz_db = $&e_main_10khz_db"
echo "e_main_1mhz_db = $&e_main_1mhz_db"
echo "e_red_10khz_db = $&e_red_10khz_db"
echo "e_red_1mhz_db = $&e_red_1mhz_db"
alter vcm ac = 0
destroy all
* Y3 load of both DDCCs at 1 MHz (what the ROFB amplifier drives)
alter vy3 ac = 1
ac lin 1 1meg 1meg
let cy3_total_pf = abs(imag(i(vy3)))/(2*pi*1e6)*1e12
echo "cy3_total_pf = $&cy3_total_pf"
.endc
.end
