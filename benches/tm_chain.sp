tm_chain: test-mode chain, register loaded with modes 0 1 2 3 at 10 MHz SCLK
* VDD and vddl ramp together over 10 us, every source with them; the POR releases the
* controller; RST_N stays high. From 20 us SCLK runs at 10 MHz to the end (shifting between
* loads, with SDI at 1 between words, must never change the mode); SLE rises at 20.42, 23.42,
* 26.42 and 29.42 us after the words 0100, 0001, 1010, 0011 (modes 0 1 2 3, reserved bits
* mixed). benches/tm_post.py judges the ten drives per window (switch_errors), and the
* break-before-make (overlap_ns, bbm_gap_ns).
.param tr=10u use_por=1
vdd vdd 0 pwl(0 0 {tr} {vdd})
vddl vddl 0 pwl(0 0 {tr} {vddl})
vrst rst_n 0 pwl(0 0 {tr} {vddl})
vsig sig 0 pwl(0 0 {tr} 1.65)
vsclk sclk 0 pulse(0 {vddl} 20.05u 1n 1n 49n 100n)
vsle sle 0 pulse(0 {vddl} 20.42u 1n 1n 50n 3u)
vsdi sdi 0 pwl(0 0 19.9u 0 20.1000u 0 20.1010u {vddl} 20.2000u {vddl} 20.2010u 0 20.4000u 0
+ 20.4010u {vddl} 23.0000u {vddl} 23.0010u 0 23.3000u 0 23.3010u {vddl} 26.1000u {vddl}
+ 26.1010u 0 26.2000u 0 26.2010u {vddl} 26.3000u {vddl} 26.3010u 0 26.4000u 0 26.4010u {vddl}
+ 29.0000u {vddl} 29.0010u 0 29.2000u 0 29.2010u {vddl})
* test-mode chain: POR, mapped controller on vddl, three level shifters, swdrv, switches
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
xls5 t5l t5 vddl vdd 0 hyddcc_lvlshift
xdrv t1 t2 t3 t4 t5 s1 s2 s3 s4 s5 s6 s1b s2b s3b s4b s5b s6b pd pdb vdd 0 hyddcc_swdrv
* the switches as loads: S1p S1n S2p S2n S3 S4 S5 (S1 and S2 drive two each), a at the signal
xs1p sig n1p s1 s1b vdd 0 hyddcc_tgate
xs1n sig n1n s1 s1b vdd 0 hyddcc_tgate
xs2p sig n2p s2 s2b vdd 0 hyddcc_tgate
xs2n sig n2n s2 s2b vdd 0 hyddcc_tgate
xs3 sig n3 s3 s3b vdd 0 hyddcc_tgate
xs4 sig n4 s4 s4b vdd 0 hyddcc_tgate
xs5 sig n5 s5 s5b vdd 0 hyddcc_tgate
rl1p n1p sig 100k
rl1n n1n sig 100k
rl2p n2p sig 100k
rl2n n2n sig 100k
rl3 n3 sig 100k
rl4 n4 sig 100k
rl5 n5 sig 100k
* SDO load: a pad buffer input
csdo sdo 0 20f
.tran 1n 32u
* default abstol and vntol: relaxed ones (100 pA, 10 uV) stalled the power-on reset's nodes at
* SCLK edges (timestep too small at slow_cold and fast_cold)
.options method=gear reltol=1e-4
.control
save v(vdd) v(vddl) v(s1) v(s2) v(s3) v(s4) v(s5) v(s1b) v(s2b) v(s3b) v(s4b) v(s5b) v(por_n) v(t1l) v(t2l) v(t3l) v(sdo)
run
set wr_singlescale
set wr_vecnames
wrdata tm_drives.dat v(vdd) v(s1) v(s2) v(s3) v(s4) v(s5) v(s1b) v(s2b) v(s3b) v(s4b) v(s5b)
* controller lines read at the end of each mode window (vddl domain), for the record
meas tran t1_mode1_v find v(t1l) at=26.3u
meas tran t2_mode2_v find v(t2l) at=29.3u
meas tran t3_mode3_v find v(t3l) at=31.9u
meas tran m_tpor when v(por_n)=0.6 rise=1
let por_release_us = m_tpor*1e6
echo "por_release_us = $&por_release_us"
.endc
.end
