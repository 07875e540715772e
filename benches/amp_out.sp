hyddcc_out_amp block bench: loop gain (Tian probe at fbn), open loop, closed loop, noise, swing
* Figures: iq_ma, vout_q, offset_mv, a0_db, ugf_mhz, pm_deg, fc_loop_mhz, gm_db, bw_cl_mhz,
* cin_ff, vn_100khz_nv, vout_lo, vout_hi. Supplies from {vdd}; IREF stand-in 10 uA per ib.
* Conditions: inp from VCMREF through 17.5 kOhm (the Z node's R2), load 10 pF || 10 kOhm.
* vzo shifts the Z-node source (0 V; -+1/6 V puts instance A's output at 0.65 / 2.65 V).
.param vcmref=1.65 vzo=0
vdd   vdd 0 {vdd}
vcm   vcmref 0 {vcmref}

* A: the amplifier in its use, gain 6; Tian probe in the feedback net fbn
vsupa vdd vdda 0
iiba  vdd iba 10u
vsig  zsa vcmref dc {vzo} ac 0
rza   zsa za 17.5k
vcina za zina 0
XA    zina fbxa outa iba vdda vdda 0 hyddcc_out_amp
XNA   outa fbna vcmref 0 hyddcc_out_net
* probe: vi from the network's fbn (fbna) to the amplifier's inn (fbxa); ii into fbna
vi    fbxa fbna dc 0 ac 0
ii    0 fbna dc 0 ac 0
cla   outa 0 10p
rla   outa 0 10k

* B: open loop; DC closed through 1 GH, AC drive on inn through 1 F
vsupb vdd vddb 0
iibb  vdd ibb 10u
XB    vcmref fbxb outb ibb vddb vddb 0 hyddcc_out_amp
XNB   outb fbnb vcmref 0 hyddcc_out_net
lbrk  fbnb fbxb 1g
cbrk  fbxb acb 1
vacb  acb 0 dc 0 ac 0
clb   outb 0 10p
rlb   outb 0 10k

* C: noise and swing, gain 6 with noiseless 50k/10k so the op-amp's own noise is read
iibc  vdd ibc 10u
vinc  inc 0 dc {vcmref} ac 1
XC    inc fbc outc ibc vdd vdd 0 hyddcc_out_amp
r4c   outc fbc 50k noisy=0
r3c   fbc vcmref 10k noisy=0
clc   outc 0 10p
rlc   outc 0 10k

.control
save all
op
let iqa = i(vsupa) - v(outa)/10k - (v(outa)-v(vcmref))/60k
let iq_ma = iqa*1e3
let vout_q = v(outa)
let offset_mv = 1e3*(v(outa)-v(vcmref))/6
print v(xa.d1) v(xa.d2) v(xa.tail)
echo "iq_ma = $&iq_ma"
echo "vout_q = $&vout_q"
echo "offset_mv = $&offset_mv"
* run 1: voltage injection (A) and open-loop drive (B)
alter vi acmag=1
alter vacb acmag=1
ac dec 40 1k 1g
alter vi acmag=0
alter vacb acmag=0
* run 2: current injection
alter ii acmag=1
ac dec 40 1k 1g
alter ii acmag=0
* run 3: closed loop from the Z-node source
alter vsig acmag=1
ac dec 40 1k 1g
let tv = -ac1.v(fbna)/ac1.v(fbxa)
let ti = (1 + ac2.i(vi))/(-ac2.i(vi))
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let aol = -ac1.v(outb)/ac1.v(fbxb)
let adb = db(aol)
let clg = db(v(outa)/v(zsa))
let cin = imag(i(vcina)/v(zina))/(2*pi*frequency)
meas ac a0_db find adb at=1k
meas ac ugf when adb=0
meas ac fc_loop when tdb=0
meas ac phc find tph at=fc_loop
meas ac f180 when tph=-180
meas ac tdb180 find tdb at=f180
meas ac cl0 find clg at=1k
let cl3 = cl0 - 3
meas ac bw_cl when clg=cl3 fall=1
meas ac cin1m find cin at=1meg
let ugf_mhz = ugf/1e6
let fc_loop_mhz = fc_loop/1e6
let pm_deg = 180 + phc
let gm_db = -tdb180
let bw_cl_mhz = bw_cl/1e6
let cin_ff = cin1m*1e15
let t0_db = tdb[0]
echo "a0_db = $&a0_db"
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "fc_loop_mhz = $&fc_loop_mhz"
echo "gm_db = $&gm_db"
echo "bw_cl_mhz = $&bw_cl_mhz"
echo "cin_ff = $&cin_ff"
* noise, input-referred at inc
noise v(outc) vinc dec 20 1k 10meg
setplot previous
* dec 20 from 1 kHz: point 40 is 100 kHz
let fn = frequency[40]
let vn_100khz_nv = inoise_spectrum[40]*1e9
echo "f_noise_check = $&fn"
echo "vn_100khz_nv = $&vn_100khz_nv"
* swing: ideal output VCMREF -+ 1 V for inp = VCMREF -+ 1/6 V
dc vinc 1.45 1.85 0.00416667
meas dc vlo find v(outc) at=1.48333
meas dc vhi find v(outc) at=1.81667
let vout_lo = vlo
let vout_hi = vhi
echo "vout_lo = $&vout_lo"
echo "vout_hi = $&vout_hi"
.endc
.end
