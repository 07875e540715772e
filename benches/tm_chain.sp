tm_chain: test-mode chain, register loaded with all 16 codes in turn at 10 MHz SCLK
* VDD and vddl ramp together over 10 us, every source with them; the POR releases the
* controller; RST_N stays high. From 20.05 us SCLK runs at 10 MHz to the end, so the register
* shifts six times between loads with SDI at 1 (which must never change the mode). SLE rises at
* 20.42 + k us after the codes 0001, 0010, ..., 1111 and last 0000. benches/tm_post.py judges
* S1..S6 and pd in each window (switch_errors) and the break-before-make (overlap_ns,
* bbm_gap_ns).
.param tr=10u use_por=1
vdd vdd 0 pwl(0 0 {tr} {vdd})
vddl vddl 0 pwl(0 0 {tr} {vddl})
vsig sig 0 pwl(0 0 {tr} 1.65)

* tester channels: each source through 1 kOhm into a 1 pF pad
vrst rst_p 0 pwl(0 0 {tr} {vddl})
vsclk sclk_p 0 pulse(0 {vddl} 20.05u 1n 1n 49n 100n)
vsle sle_p 0 pulse(0 {vddl} 20.42u 1n 1n 50n 1u)
vsdi sdi_p 0 pwl(0 0 19.9u 0 19.901u {vddl} 20.002u {vddl} 20.003u 0 20.302u 0 20.303u {vddl}
+ 21.002u {vddl} 21.003u 0 21.202u 0 21.203u {vddl} 21.302u {vddl} 21.303u 0 21.402u 0
+ 21.403u {vddl} 22.002u {vddl} 22.003u 0 22.202u 0 22.203u {vddl} 23.002u {vddl} 23.003u 0
+ 23.102u 0 23.103u {vddl} 23.202u {vddl} 23.203u 0 23.402u 0 23.403u {vddl} 24.002u {vddl}
+ 24.003u 0 24.102u 0 24.103u {vddl} 24.202u {vddl} 24.203u 0 24.302u 0 24.303u {vddl}
+ 25.002u {vddl} 25.003u 0 25.102u 0 25.103u {vddl} 25.302u {vddl} 25.303u 0 25.402u 0
+ 25.403u {vddl} 26.002u {vddl} 26.003u 0 26.102u 0 26.103u {vddl} 27.102u {vddl} 27.103u 0
+ 27.402u 0 27.403u {vddl} 28.102u {vddl} 28.103u 0 28.302u 0 28.303u {vddl} 29.102u {vddl}
+ 29.103u 0 29.202u 0 29.203u {vddl} 29.302u {vddl} 29.303u 0 29.402u 0 29.403u {vddl}
+ 30.102u {vddl} 30.103u 0 30.202u 0 30.203u {vddl} 31.202u {vddl} 31.203u 0 31.402u 0
+ 31.403u {vddl} 32.202u {vddl} 32.203u 0 32.302u 0 32.303u {vddl} 33.302u {vddl} 33.303u 0
+ 33.402u 0 33.403u {vddl} 35.002u {vddl} 35.003u 0 35.402u 0 35.403u {vddl})
rrst rst_p rst_n 1k
rsclk sclk_p sclk 1k
rsle sle_p sle 1k
rsdi sdi_p sdi 1k
crst rst_n 0 1p
csclk sclk 0 1p
csle sle 0 1p
csdi sdi 0 1p

* test-mode chain: POR, controller on vddl, five level shifters, swdrv, switches
xpor vddl por_out 0 hyddcc_por
* por_n of the controller: the POR's output (use_por=1), or tied to vddl (use_por=0, to show the
* case the POR fixes); bench-only resistors
rpor1 por_n por_out {1 + (1 - use_por) * 1e12}
rpor2 por_n vddl {1 + use_por * 1e12}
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

* steps of at most 10 ns: without a limit ngspice would take the 1 ns print step as one, also
* over the 20 us before the first SCLK edge and the flat half of each clock cycle
.tran 1n 36.5u 0 10n
* default abstol and vntol: relaxed ones (100 pA, 10 uV) stalled the power-on reset's nodes at
* SCLK edges (timestep too small at slow_cold and fast_cold)
.options method=gear reltol=1e-4
.control
save v(vdd) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(pd) v(s1b) v(s2b) v(s3b) v(s4b) v(s5b) v(s6b) v(pdb) v(por_n)
run
set wr_singlescale
set wr_vecnames
wrdata tm_drives.dat v(vdd) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(pd) v(s1b) v(s2b) v(s3b) v(s4b) v(s5b) v(s6b) v(pdb)
meas tran m_tpor when v(por_n)=0.6 rise=1
let por_release_us = m_tpor*1e6
echo "por_release_us = $&por_release_us"
.endc
.end
