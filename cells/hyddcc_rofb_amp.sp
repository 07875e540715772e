* hyddcc_rofb_amp: ROFB transimpedance op-amp, two-stage Miller. inp = VCMREF, inn = ns,
* out = fb drives the y3 net (about 3 pF; in test mode 3 also 4 kOhm + 100 pF). Its feedback
* factor nears 1 at high frequency, so it is compensated as a unity-gain follower.
* Stage 1: NMOS pair at 1.65 V common mode, PMOS mirror. Stage 2: PMOS common source, NMOS sink.
* Currents from the 10 uA sunk into ib: tail 20 uA, stage 2 120 uA; quiescent 0.145 mA (0.15).
.subckt hyddcc_rofb_amp inp inn out ib vdd vss
* bias diode for the 10 uA into ib
XMB   ib   ib   vss vss sg13_hv_nmos w=5u   l=1u   ng=1
* tail: 2 x diode -> 20 uA
XMT   tail ib   vss vss sg13_hv_nmos w=10u  l=1u   ng=2
* input pair: 10 uA each, gm/Id ~15 (gm1 ~0.15 mS); W L = 32 um2 -> sigma(Vt) 1.2 mV each
* (divided by 1 + T in the ROFB loop) and flicker noise ~9 nV/rtHz each at 100 kHz
XM1   d1   inn  tail vss sg13_hv_nmos w=32u  l=1u   ng=4
XM2   d2   inp  tail vss sg13_hv_nmos w=32u  l=1u   ng=4
* mirror load: L = 1u (not 0.5u) for 2x the area against flicker noise and a lower gm than the
* pair (thermal noise); Vsg sits ~0.1 V above the output PMOS's: 1 mV systematic offset
XM3   d1   d1   vdd vdd sg13_hv_pmos w=10u  l=1u   ng=2
XM4   d2   d1   vdd vdd sg13_hv_pmos w=10u  l=1u   ng=2
* output PMOS: 120 uA at 1 uA/um, gm2 ~1.2 mS: output pole with 3 pF near 60 MHz
XM6   out  d2   vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12
* output sink: 12 x the diode -> 120 uA
XM7   out  ib   vss vss sg13_hv_nmos w=60u  l=1u   ng=6
* Miller compensation: Cc 1.1 pF -> GBW ~25 MHz. Rz ~4.2 kOhm (>> 1/gm2 ~0.8 kOhm) puts the
* zero in the LHP near the output pole: PM >= 79 deg as a follower at every corner
XRZ   d2   nc   vss rppd w=1u l=16u b=0
XCC   nc   out  cap_cmim w=27u l=27u
.ends hyddcc_rofb_amp
