.subckt hyddcc_rofb_amp inp inn out ib pdb vdd vss
* out drives the y3 net (about 3 pF, in mode 3 also Riso and the tester channel). The amplifier
* must settle well inside the ROFB loop, whose crossover sits at 3 to 5 MHz: a GBW near 20 MHz
* left 8 dB of gain margin at slow_hot, so it runs at 40 MHz.

* bias diode for the 10 uA into ib
XMB   ib   ib   vss vss sg13_hv_nmos w=5u   l=1u   ng=1
* tail, 4 x diode: 40 uA
XMT   tail ib   vss vss sg13_hv_nmos w=20u  l=1u   ng=4

* input pair, 20 uA each, gm1 about 0.28 mS; 64 um2 each for offset and flicker noise
XM1   d1   inn  tail vss sg13_hv_nmos w=64u  l=1u   ng=4
XM2   d2   inp  tail vss sg13_hv_nmos w=64u  l=1u   ng=4

* mirror load at the output PMOS's current density, so the systematic offset stays near 1 mV
XM3   d1   d1   vdd vdd sg13_hv_pmos w=20u  l=1u   ng=2
XM4   d2   d1   vdd vdd sg13_hv_pmos w=20u  l=1u   ng=2

* output stage, 240 uA: gm2 about 2.4 mS puts the output pole above 100 MHz with 3 pF
XM6   out  d2   vdd vdd sg13_hv_pmos w=240u l=0.5u ng=12
XM7   out  ib   vss vss sg13_hv_nmos w=120u l=1u   ng=12

* miller compensation, Cc 1.1 pF. Rz 2.2 kOhm keeps the zero in the left half plane. A larger
* Rz (4.2 kOhm) flattened the gain above 35 MHz and left 41 deg in the local loop at slow_cold.
XRZ   d2   nc   vss rppd w=1u l=8u b=0
XCC   nc   out  cap_cmim w=27u l=27u

* power-down: the output PMOS off (ib at vss turns off the rest); its drain adds about 1 fF to d2
XMPD  d2   pdb  vdd vdd sg13_hv_pmos w=1u   l=0.45u ng=1
.ends hyddcc_rofb_amp
