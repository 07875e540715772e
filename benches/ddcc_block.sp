hyddcc_ddcc block bench: alpha, X loop, r_x, r_oz, Cz, Cy3, supply, offset, dIz, e, noise, X range
* X into R1 = 1 kOhm to VCMREF; Z held at VCMREF by Vz (its current is Iz, out of Z).
* Y1 = vcm + vd/2, Y2 = vcm - vd/2, Y3 = VCMREF. Ideal elements are the bench's only.
.param vcm=1.65
.include cells/hyddcc_core.sp
.param r1=1k
Vdd vdd 0 {vdd}
Vcmr vcmref 0 1.65
Iib 0 ib 10u
Evd1 y1 vcm1 vdp 0 0.5
Evd2 y2 vcm1 vdp 0 -0.5
Vvd vdp 0 0
Vy1 vcm1 0 {vcm}
Vy2n y2n y2 0
Vy3 y3 vcmref 0
Rx x vcmref {r1} noisy=0
Ixi vcmref x 0
Vz z vcmref 0
Hz no 0 Vz {r1}
X1 y1 y2n y3 x z ib vdd vdd 0 hyddcc_ddcc
.options savecurrents=0
.control
set num_threads=1
* operating point at vcm
op
let idd_ma = -i(vdd)*1000
echo "idd_ma = $&idd_ma"
let vx_vcm_mv = (v(x)-1.65)*1000
echo "vx_at_vcm_mv = $&vx_vcm_mv"
* alpha: Iz R1 / Vd at vd = -5 and +5 mV, Z at VCMREF
dc vvd -0.005 0.005 0.01
let diz = i(vz)
let alpha = (diz[1]-diz[0])*1000/0.01
echo "alpha = $&alpha"
destroy all
* X loop from Y2 alone: vx/vy2 = -L/(1+L) since y2 and x enter the same way
* (exact where the two pairs' gm are equal: good near crossover, not at DC, where the
* loop gain is read from r_x instead)
alter vy2n ac = 1
ac dec 40 100 1g
let h = v(x)
let lg = -h/(1+h)
let lgmag = mag(lg)
let lgph = 180/pi*cph(lg)
meas ac fu_hz when lgmag=1 fall=1
meas ac lgph_fu find lgph at=fu_hz
let fu_mhz = fu_hz/1e6
let pm_deg = 180 + lgph_fu
echo "xloop_fu_mhz = $&fu_mhz"
echo "xloop_pm_deg = $&pm_deg"
destroy all
alter vy2n ac = 0
* r_x: AC current into X, with R1; r_x = 1/(1/Zx - 1/R1)
alter ixi ac = 1
ac lin 1 1k 1k
let zx = mag(v(x))
let rx_ohm = 1/(1/zx - 1/1000)
let xloop_gain_dc = 1000/zx - 1
echo "rx_ohm = $&rx_ohm"
echo "xloop_gain_dc = $&xloop_gain_dc"
alter ixi ac = 0
destroy all
* r_oz and Cz: AC voltage on Z
alter vz ac = 1
ac dec 10 100 10meg
let izr = real(i(vz))
let izi = imag(i(vz))
meas ac izr_100 find izr at=100
meas ac izi_1m find izi at=1meg
let roz_mohm = 1/abs(izr_100)/1e6
let cz_pf = abs(izi_1m)/(2*pi*1e6)*1e12
echo "roz_mohm = $&roz_mohm"
echo "cz_pf = $&cz_pf"
alter vz ac = 0
destroy all
* Y3 input capacitance, X loop closed into R1
alter vy3 ac = 1
ac lin 1 1meg 1meg
let cy3_pf = abs(imag(i(vy3)))/(2*pi*1e6)*1e12
echo "cy3_pf = $&cy3_pf"
alter vy3 ac = 0
destroy all
* common-mode error e = dVx/dVcm, Y3 held
alter vy1 ac = 1
ac dec 20 1k 10meg
let edb = db(v(x))
meas ac e_10khz_db find edb at=10k
meas ac e_1mhz_db find edb at=1meg
echo "e_10khz_db = $&e_10khz_db"
echo "e_1mhz_db = $&e_1mhz_db"
* e as parts per million, real and imaginary, so seeds can be split into shared and random parts
let ere = real(v(x))*1e6
let eim = imag(v(x))*1e6
meas ac e_10khz_re_ppm find ere at=10k
meas ac e_10khz_im_ppm find eim at=10k
meas ac e_1mhz_re_ppm find ere at=1meg
meas ac e_1mhz_im_ppm find eim at=1meg
destroy all
* noise at Iz, referred to the differential input Vd (R1 noiseless)
alter vy1 ac = 0
alter vvd ac = 1
noise v(no) vvd lin 1 100k 100k
setplot noise1
let vn_100khz_nv = inoise_spectrum*1e9
echo "vn_100khz_nv = $&vn_100khz_nv"
alter vvd ac = 0
destroy all
* offset and copy error at Y1 = Y2 = Y3 = VCMREF
alter vy1 dc = 1.65
op
let offset_x_mv = (v(x)-1.65)*1000
let diz_ua = i(vz)*1e6
let diz_mv = i(vz)*1000*1000
echo "offset_x_mv = $&offset_x_mv"
echo "diz_ua = $&diz_ua"
echo "diz_r1_mv = $&diz_mv"
* the X-to-Z copy's own error, referred to the input: dIz R1 less the offset at X
let copy_err_mv = diz_mv - offset_x_mv
echo "copy_err_mv = $&copy_err_mv"
* X range: Y3 at VCMREF -50, 0, +50 mV; X tracking error and Z copy error at the ends
dc vy3 -0.05 0.05 0.05
let xerr = (v(x)-v(y3))*1000
let zerr = (i(vz) - (v(x)-1.65)/1000)*1e6
let xtrack_m50_mv = xerr[0]-xerr[1]
let xtrack_p50_mv = xerr[2]-xerr[1]
let zcopy_m50_ua = zerr[0]-zerr[1]
let zcopy_p50_ua = zerr[2]-zerr[1]
echo "xtrack_m50_mv = $&xtrack_m50_mv"
echo "xtrack_p50_mv = $&xtrack_p50_mv"
echo "zcopy_m50_ua = $&zcopy_m50_ua"
echo "zcopy_p50_ua = $&zcopy_p50_ua"
.endc
.end
