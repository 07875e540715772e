hyddcc_rofb_amp block bench: follower loop gain (Tian probe) with 3 pF and with 3 pF + 4k + 100 pF
* Figures: iq_ma, offset_mv, a0_db, ugf_mhz, pm_deg (3 pF), pm_tp_deg (mode 3 load), fc/gm of
* each, pm_use_deg (in its use: Rf 36k, Rin 60k to a 0.5 pF Z node, probe at ns), bw_cl_mhz,
* vn_100khz_nv, swing. Supplies from {vdd}; IREF stand-in 10 uA per ib.
.param vcmref=1.65
vdd   vdd 0 {vdd}
vcm   vcmref 0 {vcmref}

* A: unity-gain follower into the y3 net (3 pF); Tian probe between out and inn
vsupa vdd vdda 0
iiba  vdd iba 10u
vsig  ina vcmref dc 0 ac 0
XA    ina fxa outa iba vdda vdda 0 hyddcc_rofb_amp
via   fxa outa dc 0 ac 0
iia   0 outa dc 0 ac 0
cla   outa 0 3p

* B: follower with the test-mode-3 load: 3 pF plus 4 kOhm + 100 pF
iibb  vdd ibb 10u
XB    vcmref fxb outb ibb vdd vdd 0 hyddcc_rofb_amp
vib   fxb outb dc 0 ac 0
iib   0 outb dc 0 ac 0
clb   outb 0 3p
rtb   outb tpb 4k
ctb   tpb 0 100p

* C: open loop, DC closed through 1 GH, AC on inn through 1 F, 3 pF
iibc  vdd ibc 10u
XC    vcmref fxc outc ibc vdd vdd 0 hyddcc_rofb_amp
lbrk  outc fxc 1g
cbrk  fxc acc 1
vacc  acc 0 dc 0 ac 0
clc   outc 0 3p

* D: in its use: inp = VCMREF, Rf 36k out to ns, Rin 60k ns to the Z node (0.5 pF,
*      high impedance); probe at ns between the network and inn
iibd  vdd ibd 10u
XD    vcmref fxd outd ibd vdd vdd 0 hyddcc_rofb_amp
rfd   outd nsd 36k
rind  nsd zd 60k
czd   zd 0 0.5p
rzd   zd vcmref 1meg
vid   fxd nsd dc 0 ac 0
iid   0 nsd dc 0 ac 0
cld   outd 0 3p

* E: noise and swing, follower
iibe  vdd ibe 10u
vine  ine 0 dc {vcmref} ac 1
XE    ine oute oute ibe vdd vdd 0 hyddcc_rofb_amp
cle   oute 0 3p

.control
save all
op
let iq_ma = i(vsupa)*1e3
let offset_mv = 1e3*(v(outa)-v(vcmref))
print v(xa.d1) v(xa.d2) v(xa.tail) v(outa)
echo "iq_ma = $&iq_ma"
echo "offset_mv = $&offset_mv"
* run 1: voltage injection, open-loop drive
alter via acmag=1
alter vib acmag=1
alter vid acmag=1
alter vacc acmag=1
ac dec 40 1k 1g
alter via acmag=0
alter vib acmag=0
alter vid acmag=0
alter vacc acmag=0
* run 2: current injection
alter iia acmag=1
alter iib acmag=1
alter iid acmag=1
ac dec 40 1k 1g
alter iia acmag=0
alter iib acmag=0
alter iid acmag=0
* run 3: closed loop
alter vsig acmag=1
ac dec 40 1k 1g
* T = (Tv Ti - 1)/(Tv + Ti + 2); Tv = -v(return)/v(forward), Ti = (1 + i(v))/(-i(v))
let tva = -ac1.v(outa)/ac1.v(fxa)
let tia = (1 + ac2.i(via))/(-ac2.i(via))
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -ac1.v(outb)/ac1.v(fxb)
let tib = (1 + ac2.i(vib))/(-ac2.i(vib))
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tvd = -ac1.v(nsd)/ac1.v(fxd)
let tid = (1 + ac2.i(vid))/(-ac2.i(vid))
let td = (tvd*tid - 1)/(tvd + tid + 2)
let tadb = db(ta)
let taph = 180/pi*cph(ta)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
let tddb = db(td)
let tdph = 180/pi*cph(td)
let adb = db(-ac1.v(outc)/ac1.v(fxc))
let clg = db(v(outa)/v(ina))
meas ac a0_db find adb at=1k
meas ac ugf when adb=0
meas ac fca when tadb=0
meas ac pha find taph at=fca
meas ac f180a when taph=-180
meas ac gma find tadb at=f180a
meas ac fcb when tbdb=0
meas ac phb find tbph at=fcb
meas ac f180b when tbph=-180
meas ac gmb find tbdb at=f180b
meas ac fcd when tddb=0
meas ac phd find tdph at=fcd
meas ac bw_cl when clg=-3
let ugf_mhz = ugf/1e6
let pm_deg = 180 + pha
let fc_mhz = fca/1e6
let gm_db = -gma
let pm_tp_deg = 180 + phb
let fc_tp_mhz = fcb/1e6
let gm_tp_db = -gmb
let pm_use_deg = 180 + phd
let fc_use_mhz = fcd/1e6
let bw_cl_mhz = bw_cl/1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "gm_db = $&gm_db"
echo "pm_tp_deg = $&pm_tp_deg"
echo "fc_tp_mhz = $&fc_tp_mhz"
echo "gm_tp_db = $&gm_tp_db"
echo "pm_use_deg = $&pm_use_deg"
echo "fc_use_mhz = $&fc_use_mhz"
echo "bw_cl_mhz = $&bw_cl_mhz"
noise v(oute) vine dec 20 1k 10meg
setplot previous
* dec 20 from 1 kHz: point 40 is 100 kHz
let vn_100khz_nv = inoise_spectrum[40]*1e9
echo "vn_100khz_nv = $&vn_100khz_nv"
* swing: follower error at VCMREF -+ 0.3 V
dc vine 1.30 2.00 0.01
let err = v(oute) - v(ine)
meas dc elo find err at=1.35
meas dc ehi find err at=1.95
let swing_err_lo_mv = elo*1e3
let swing_err_hi_mv = ehi*1e3
echo "swing_err_lo_mv = $&swing_err_lo_mv"
echo "swing_err_hi_mv = $&swing_err_hi_mv"
.endc
.end
