tm_reset: power-on reset of the test-mode chain, vddl ramps of 1 us, 100 us and 1 ms and a brown-out
* VDD ramps over 10 us; vddl starts at 10 us and ramps over 1 us (case 0), 100 us (case 1),
* 1 ms (case 2) or 10 us (case 3). RST_N is tied to vddl through its channel, so only the POR
* can clear the controller, and the four mode flops start from 1101 (power-down). In case 3
* the register is loaded with 1101 over the serial port at 70 us, then vddl dips to 0.5 V
* from 80 to 87 us (1 us edges, 5 us at 0.5 V). Every case must end with t1..t5 low and the
* drives in normal mode; benches/tm_post.py reset judges the last 10 us (and, in case 3,
* that 1101 was loaded before the dip).
.param case=0
.param tr={case == 0 ? 1u : case == 1 ? 100u : case == 2 ? 1m : 10u}
.param t0=10u
.param tdip={case == 3 ? 80u : t0 + tr + 10u}
.param vbo={case == 3 ? 0.5 : vddl}
.param vser={case == 3 ? vddl : 0}
.param tend={tdip + 70u}
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 {t0} 0 {t0 + tr} {vddl} {tdip} {vddl} {tdip + 1u} {vbo} {tdip + 6u} {vbo}
+ {tdip + 7u} {vddl})
vsig sig 0 pwl(0 0 10u 1.65)
* the case, written beside the data for the judge
vcase ncase 0 {case}
rcase ncase 0 1meg

* serial load of 1101 in case 3: four SCLK pulses from 70.05 us, SDI set 48 ns before each
* rising edge, SLE at 70.42 us
vsclk sclk_p 0 pwl(0 0 70.05u 0 70.051u {vser} 70.1u {vser} 70.101u 0 70.15u 0 70.151u {vser}
+ 70.2u {vser} 70.201u 0 70.25u 0 70.251u {vser} 70.3u {vser} 70.301u 0 70.35u 0 70.351u {vser}
+ 70.4u {vser} 70.401u 0)
vsdi sdi_p 0 pwl(0 0 70.002u 0 70.003u {vser} 70.202u {vser} 70.203u 0 70.302u 0
+ 70.303u {vser} 70.402u {vser} 70.403u 0)
vsle sle_p 0 pwl(0 0 70.42u 0 70.421u {vser} 70.47u {vser} 70.471u 0)

* tester channels: 1 kOhm into a 1 pF pad; RST_N tied to vddl through its channel
rrst vddl rst_n 1k
rsclk sclk_p sclk 1k
rsle sle_p sle 1k
rsdi sdi_p sdi 1k
crst rst_n 0 1p
csclk sclk 0 1p
csle sle 0 1p
csdi sdi 0 1p

* test-mode chain: POR, controller on vddl, five level shifters, swdrv, switches
xpor vddl por_n 0 hyddcc_por
xctl sclk sdi sle rst_n por_n sdo t1l t2l t3l t4l t5l vddl 0 hyddcc_ctrl
xls1 t1l t1 vddl vdd 0 hyddcc_lvlshift
xls2 t2l t2 vddl vdd 0 hyddcc_lvlshift
xls3 t3l t3 vddl vdd 0 hyddcc_lvlshift
xls4 t4l t4 vddl vdd 0 hyddcc_lvlshift
xls5 t5l t5 vddl vdd 0 hyddcc_lvlshift_pd
xdrv t1 t2 t3 t4 t5 s1 s2 s3 s4 s5 s6 s1b s2b s3b s4b s5b s6b pd pdb vdd 0 hyddcc_swdrv

* the switches as loads: S1p S1n S2p S2n S3 S4 S5 S6 (S1 and S2 drive two each), a at the signal
xs1p sig n1p s1 s1b vdd 0 hyddcc_tgate
xs1n sig n1n s1 s1b vdd 0 hyddcc_tgate
xs2p sig n2p s2 s2b vdd 0 hyddcc_tgate
xs2n sig n2n s2 s2b vdd 0 hyddcc_tgate
xs3 sig n3 s3 s3b vdd 0 hyddcc_tgate
xs4 sig n4 s4 s4b vdd 0 hyddcc_tgate
xs5 sig n5 s5 s5b vdd 0 hyddcc_tgate
xs6 sig n6 s6 s6b vdd 0 hyddcc_tgate
rl1p n1p sig 100k
rl1n n1n sig 100k
rl2p n2p sig 100k
rl2n n2n sig 100k
rl3 n3 sig 100k
rl4 n4 sig 100k
rl5 n5 sig 100k
rl6 n6 sig 100k
* pd's load: the bias gates it turns off, about 50 fF with wiring
cpd pd 0 50f
cpdb pdb 0 50f
* SDO load: a pad buffer input
csdo sdo 0 20f

* mode flops from 1101, the state a random power-up could leave (net5 = Q, net2 = its
* complement in sg13g2_dfrbpq_1)
.ic v(xctl.xff_mode_q_0.net5)=0.6 v(xctl.xff_mode_q_0.net2)=0
.ic v(xctl.xff_mode_q_1.net5)=0 v(xctl.xff_mode_q_1.net2)=0.6
.ic v(xctl.xff_mode_q_2.net5)=0.6 v(xctl.xff_mode_q_2.net2)=0
.ic v(xctl.xff_mode_q_3.net5)=0.6 v(xctl.xff_mode_q_3.net2)=0

* 50 ns steps at most: 200 samples in the judged 10 us
.tran 1n {tend} 0 50n
.options method=gear reltol=1e-4
.control
save v(vdd) v(vddl) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(pd) v(s1b) v(s2b) v(s3b) v(s4b) v(s5b) v(s6b) v(pdb) v(por_n) v(t1l) v(t2l) v(t3l) v(t4l) v(t5l) v(ncase)
run
set wr_singlescale
set wr_vecnames
wrdata tm_drives.dat v(vdd) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(pd) v(s1b) v(s2b) v(s3b) v(s4b) v(s5b) v(s6b) v(pdb)
wrdata tm_lines.dat v(ncase) v(vddl) v(t1l) v(t2l) v(t3l) v(t4l) v(t5l) v(por_n)
.endc
.end
