* hyddcc_amp: the amplifier's analog level, all of hyddcc but the test controller, its power-on
* reset and the RST_N pull-down (architecture, sections 1 and 2). A level that decks .include.
* Each loop's named net is split into a pair of ports, which hyddcc joins by giving both the
* same net, so that a loop bench opens that very net with the same cells (F3):
*   y3s  y3c  the y3 net: S3/S4 side, and the core's Y3 pin (ROFB loop)
*   nsa  nsn  ns: the ROFB amplifier's inverting input, and the ROFB network (its own loop)
*   fbna fbnn fbn: the output amplifier's inverting input, and the output network
* t1 t2 t3 are the level shifters' inputs (vddl domain, one-hot, all low in normal mode).
.subckt hyddcc_amp inp inn out vcmref iref tp t1 t2 t3 y3s y3c nsa nsn fbna fbnn vdd vddl vss
* ---- core: main and redundant DDCC and the divider ----
Xcore inp inn mid y1m y2m y3c xm zm xr zr ibm ibr vdd vss hyddcc_core
* ---- input switches: S1p/S1n pass the inputs (off in mode 2), S2p/S2n tie Y1, Y2 to VMID ----
XS1p inp y1m s1 s1b vdd vss hyddcc_tgate
XS1n inn y2m s1 s1b vdd vss hyddcc_tgate
XS2p y1m mid s2 s2b vdd vss hyddcc_tgate
XS2n y2m mid s2 s2b vdd vss hyddcc_tgate
* ---- ROFB: S3 closes the loop at the y3 net, S4 holds y3 at VCMREF in mode 1 ----
XS3 fb y3s s3 s3b vdd vss hyddcc_tgate
XS4 y3s vcmref s4 s4b vdd vss hyddcc_tgate
* S5 and Riso take the test pin from FB, outside the loop's sensitive y3 net (F8).
XS5 fb tpi s5 s5b vdd vss hyddcc_tgate
* Riso = 4 kOhm: a 100 pF tester channel is a pole at 400 kHz behind it, out of the y3 net;
* with the 10 MOhm meter at 1.65 V it drops 0.17 uA * 4.3 kOhm = 0.7 mV (tp_err <= 1 mV).
XRiso tpi tp vss rppd w=2u l=30.8u b=0
* ---- gain-setting resistors, all returned to VCMREF (rppd, bulk at vss) ----
* R1 = 1 kOhm: noise sqrt(4kTR1) = 4 nV/rtHz; r_x of a few Ohm is a small share of it.
XR1 xm vcmref vss rppd w=2u l=7.47u b=0
* R2 = 17.0 kOhm: alpha*R2/R1 = 16.67 (alpha 0.998 at vcm 1.65 V, block bench ddcc_block) with
* 1.5 % more for the measured loss (ac bench at typical gave 39.78 to 39.92 dB with 16.7k), F5; for a gain of 100 with the output stage's 6.
* The Z pole R2*Cz (<= 0.6 pF) stays above 15 MHz.
XR2 zm vcmref vss rppd w=2u l=131.3u b=0
* R1r = 1 kOhm = R1 (R1r <= R1, F2): the same unit as R1.
XR1r xr vcmref vss rppd w=2u l=7.47u b=0
Xrnet zr nsn fb vss hyddcc_rofb_net
Xramp vcmref nsa fb ib2 vdd vss hyddcc_rofb_amp
* ---- output stage: non-inverting gain 1 + R4/R3 = 6 about VCMREF ----
Xoamp zm fbna out ib3 vdd vss hyddcc_out_amp
Xonet out fbnn vcmref vss hyddcc_out_net
* ---- bias: IREF to 10 uA for each of the four analog blocks ----
Xbias iref ibm ibr ib2 ib3 vdd vss hyddcc_bias
* ---- level shifters (vddl to VDD) and the VDD-domain switch driver ----
Xls1 t1 t1h vddl vdd vss hyddcc_lvlshift
Xls2 t2 t2h vddl vdd vss hyddcc_lvlshift
Xls3 t3 t3h vddl vdd vss hyddcc_lvlshift
Xdrv t1h t2h t3h s1 s2 s3 s4 s5 s1b s2b s3b s4b s5b vdd vss hyddcc_swdrv
* estimated wire loads of the nets between blocks, until drawn
Xwires inp inn y1m y2m mid y3c xm xr zm zr fb nsn tpi fbnn out vcmref iref ibm ibr ib2 ib3
+ s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b t1h t2h t3h vss hyddcc_wires
.ends hyddcc_amp
