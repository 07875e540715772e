.subckt hyddcc_amp inp inn out vcmref iref tp t1 t2 t3 t4 t5 y3s y3c nsa nsn fbna fbnn vdd vddl vss
* Each loop net comes out as a pair of ports (y3s y3c, nsa nsn, fbna fbnn), which hyddcc joins,
* so that a loop bench opens that very net with the same cells.

* core
Xcore inp inn mid y1m y2m y3c xm zm xr zr ibm ibr pdb vdd vss hyddcc_core

* input switches, S2 ties Y1 and Y2 to VMID in mode 2
XS1p inp y1m s1 s1b vdd vss hyddcc_tgate
XS1n inn y2m s1 s1b vdd vss hyddcc_tgate
XS2p y1m mid s2 s2b vdd vss hyddcc_tgate
XS2n y2m mid s2 s2b vdd vss hyddcc_tgate

* ROFB switches, S4 holds y3 at VCMREF in mode 1
XS3 fb y3s s3 s3b vdd vss hyddcc_tgate
XS4 y3s vcmref s4 s4b vdd vss hyddcc_tgate
* test pin from FB, outside the y3 net
XS5 fb tpi s5 s5b vdd vss hyddcc_tgate
* Riso = 4 kOhm: a 100 pF tester channel is a pole at 400 kHz behind it, out of the y3 net;
* with the 10 MOhm meter at 1.65 V it drops 0.17 uA * 4.3 kOhm = 0.7 mV (tp_err <= 1 mV).
XRiso tpi tp vss rppd w=2u l=30.8u b=0

* loop screen, code 1100: S6 joins the test pin to ns through Rinj, outside the y3 net.
* Rinj lands on nsn, with Rin, Rf and Rcomp-Ccomp, so that the ns probe of a loop bench counts
* it, S6's off capacitance and its leakage among the network's loads, as the joined top cell
* does; nsa keeps the amplifier's bare gate. S6 sits on the test-pin side, so its gate
* feedthrough and junctions reach ns only through Rinj.
XS6 tpi inj s6 s6b vdd vss hyddcc_tgate
* Rinj 140 kOhm, (140000 - 34)/258.5 = 541.5 squares, Rf's width so that Rf/Rinj tracks. With
* Riso and S6 the tone sees 144 kOhm = 4 Rf. A loop without gain then reads 100 Rf/144k = 25
* (28 dB) and shifts OUT by 100 (1 + Rf/144k) Vos, 0.79 V for the 6.3 mV of ROFB offset on the
* worst of 20 seeds; with a 6 mV tone (0.15 V at OUT) it stays under slow_hot's 1 % compression
* point at VCMREF + 1.02 V. The intact part then gives 4.2 mV at OUT.
XRinj inj nsn vss rppd w=1u l=541.5u b=0

* gain resistors R1, R2, R1r, returned to VCMREF
Xgnet xm zm xr vcmref vss hyddcc_gain_net
Xrnet zr nsn fb vss hyddcc_rofb_net
Xramp vcmref nsa fb ib2 pdb vdd vss hyddcc_rofb_amp

* output stage, gain 6 about VCMREF
Xoamp zm fbna out ib3 pdb vdd vss hyddcc_out_amp
Xonet out fbnn vcmref vss hyddcc_out_net

* bias; in power-down (pd high) the bias turns off every block, IREF's diode apart
Xbias iref ibm ibr ib2 ib3 pd pdb vdd vss hyddcc_bias

* level shifters and switch driver
Xls1 t1 t1h vddl vdd vss hyddcc_lvlshift
Xls2 t2 t2h vddl vdd vss hyddcc_lvlshift
Xls3 t3 t3h vddl vdd vss hyddcc_lvlshift
Xls4 t4 t4h vddl vdd vss hyddcc_lvlshift
* t5 is high for as long as the part is powered down: its shifter draws no static current
Xls5 t5 t5h vddl vdd vss hyddcc_lvlshift_pd
Xdrv t1h t2h t3h t4h t5h s1 s2 s3 s4 s5 s6 s1b s2b s3b s4b s5b s6b pd pdb vdd vss hyddcc_swdrv

* estimated wire loads of the nets between blocks
Xwires inp inn y1m y2m mid y3c xm xr zm zr fb nsn tpi fbnn out vcmref iref ibm ibr ib2 ib3
+ s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b pd pdb t1h t2h t3h t4h t5h inj vss hyddcc_wires
.ends hyddcc_amp
