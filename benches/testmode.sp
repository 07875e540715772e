hyddcc testmode: transistor transient, the serial register loaded six times at 10 MHz
* The whole amplifier with its controller on vddl, power-on reset, level shifters, switch driver
* and switches. Supplies, VCMREF, IREF, the inputs and RST_N (held high, so only the power-on
* reset clears the controller) ramp together over 10 us. From 12 us the input is vcm plus a
* 1 mV, 100 kHz differential sine. SCLK runs four cycles a word, MSB first, and SLE follows:
*   20.42 us  0001  mode 1      largest |V(y3) - V(vcmref)| over 24 to 29 us
*   30.42 us  1010  mode 2      |V(y1m) - V(y2m)| over the input, 32 to 42 us
*   42.42 us  0011  mode 3      |V(tp) - V(y3)|, mean over 47 to 52 us
*   52.42 us  0100  mode 0      gain at 100 kHz, fitted over 60 to 80 us
*   82.42 us  1101  power-down  drives only
*   92.42 us  0000  mode 0      gain at 100 kHz after the wake-up, 110 to 120 us
* Mode 0 comes after modes 1 to 3 so that it is entered from another mode. The reserved bits
* [3:2] are mixed. From 22 to 30 us VDD carries a 100 mV, 4 MHz ripple: y3, held at VCMREF by
* S4 in mode 1, follows VCMREF within tens of microvolts, while the ROFB amplifier that drives
* y3 in mode 0 passes about 5 mV of it, so the mode-1 figure fails if S3 and S4 stay as in
* mode 0.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
* default abstol and vntol: relaxed ones stalled the power-on reset's nodes at SCLK edges.
* Sparse 1.3, not the KLU of the other whole-amplifier decks: the transient starts from uic, so
* it has no operating point to lose, and with KLU it had not finished after 30 minutes at typical.
.options method=gear reltol=1e-4
VDD vdd_dc 0 PWL(0 0 10u {vdd})
* ripple gated on over 22 to 22.5 us and off over 29.5 to 30 us
VRG rg 0 PWL(0 0 22u 0 22.5u 1 29.5u 1 30u 0)
BRIP vdd vdd_dc V = 0.1*v(rg)*sin(2*pi*4e6*time)
VDDL vddl 0 PWL(0 0 10u {vddl})
VCMREF vcmref 0 PWL(0 0 10u 1.65)
IREF vdd iref PWL(0 0 10u 10u)
VRST rst_p 0 PWL(0 0 10u {vddl})
VCP cp 0 PWL(0 0 10u {vcm})
VSP inp_s cp SIN(0 0.5m 100k 12u)
VSN inn_s cp SIN(0 -0.5m 100k 12u)
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
CTP tp 0 10p
RTP tp 0 10Meg
* SCLK: four 10 MHz cycles a word with 1 ns edges, rising 50, 150, 250 and 350 ns after the
* word starts (20, 30, 42, 52, 82 and 92 us); no clock between the words
VSCLK sclk_p 0 PWL(0 0
+ 20.05u 0 20.051u {vddl} 20.1u {vddl} 20.101u 0 20.15u 0 20.151u {vddl} 20.2u {vddl} 20.201u 0
+ 20.25u 0 20.251u {vddl} 20.3u {vddl} 20.301u 0 20.35u 0 20.351u {vddl} 20.4u {vddl} 20.401u 0
+ 30.05u 0 30.051u {vddl} 30.1u {vddl} 30.101u 0 30.15u 0 30.151u {vddl} 30.2u {vddl} 30.201u 0
+ 30.25u 0 30.251u {vddl} 30.3u {vddl} 30.301u 0 30.35u 0 30.351u {vddl} 30.4u {vddl} 30.401u 0
+ 42.05u 0 42.051u {vddl} 42.1u {vddl} 42.101u 0 42.15u 0 42.151u {vddl} 42.2u {vddl} 42.201u 0
+ 42.25u 0 42.251u {vddl} 42.3u {vddl} 42.301u 0 42.35u 0 42.351u {vddl} 42.4u {vddl} 42.401u 0
+ 52.05u 0 52.051u {vddl} 52.1u {vddl} 52.101u 0 52.15u 0 52.151u {vddl} 52.2u {vddl} 52.201u 0
+ 52.25u 0 52.251u {vddl} 52.3u {vddl} 52.301u 0 52.35u 0 52.351u {vddl} 52.4u {vddl} 52.401u 0
+ 82.05u 0 82.051u {vddl} 82.1u {vddl} 82.101u 0 82.15u 0 82.151u {vddl} 82.2u {vddl} 82.201u 0
+ 82.25u 0 82.251u {vddl} 82.3u {vddl} 82.301u 0 82.35u 0 82.351u {vddl} 82.4u {vddl} 82.401u 0
+ 92.05u 0 92.051u {vddl} 92.1u {vddl} 92.101u 0 92.15u 0 92.151u {vddl} 92.2u {vddl} 92.201u 0
+ 92.25u 0 92.251u {vddl} 92.3u {vddl} 92.301u 0 92.35u 0 92.351u {vddl} 92.4u {vddl} 92.401u 0)
* SDI: each bit set 2 ns after a falling SCLK edge, 48 ns before the rising one
VSDI sdi_p 0 PWL(0 0 20.302u 0 20.303u {vddl} 30.102u {vddl} 30.103u 0 30.202u 0 30.203u {vddl}
+ 30.302u {vddl} 30.303u 0 42.202u 0 42.203u {vddl} 51.992u {vddl} 51.993u 0 52.102u 0
+ 52.103u {vddl} 52.202u {vddl} 52.203u 0 81.992u 0 81.993u {vddl} 82.202u {vddl} 82.203u 0
+ 82.302u 0 82.303u {vddl} 91.992u {vddl} 91.993u 0)
VSLE sle_p 0 PWL(0 0 20.42u 0 20.421u {vddl} 20.47u {vddl} 20.471u 0
+ 30.42u 0 30.421u {vddl} 30.47u {vddl} 30.471u 0 42.42u 0 42.421u {vddl} 42.47u {vddl} 42.471u 0
+ 52.42u 0 52.421u {vddl} 52.47u {vddl} 52.471u 0 82.42u 0 82.421u {vddl} 82.47u {vddl} 82.471u 0
+ 92.42u 0 92.421u {vddl} 92.47u {vddl} 92.471u 0)
* tester channels: each source through 1 kOhm into a 1 pF pad
RRST rst_p rst_n 1k
RSCLK sclk_p sclk 1k
RSDI sdi_p sdi 1k
RSLE sle_p sle 1k
CRST rst_n 0 1p
CSCLK sclk 0 1p
CSDI sdi 0 1p
CSLE sle 0 1p
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
.control
save v(vdd) v(out) v(vcmref) v(inp) v(inn) v(tp) v(xdut.y3) v(xdut.xamp.y1m) v(xdut.xamp.y2m) v(xdut.xamp.s1) v(xdut.xamp.s2) v(xdut.xamp.s3) v(xdut.xamp.s4) v(xdut.xamp.s5) v(xdut.xamp.s6) v(xdut.xamp.pd) v(xdut.xamp.s1b) v(xdut.xamp.s2b) v(xdut.xamp.s3b) v(xdut.xamp.s4b) v(xdut.xamp.s5b) v(xdut.xamp.s6b) v(xdut.xamp.pdb)
tran 2n 120u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata tm_drives.dat v(vdd) v(xdut.xamp.s1) v(xdut.xamp.s2) v(xdut.xamp.s3) v(xdut.xamp.s4) v(xdut.xamp.s5) v(xdut.xamp.s6) v(xdut.xamp.pd) v(xdut.xamp.s1b) v(xdut.xamp.s2b) v(xdut.xamp.s3b) v(xdut.xamp.s4b) v(xdut.xamp.s5b) v(xdut.xamp.s6b) v(xdut.xamp.pdb)
* differences formed here, at full precision, before they are written
let vin = v(inp) - v(inn)
let vy3 = v(xdut.y3) - v(vcmref)
let vid = v(xdut.xamp.y1m) - v(xdut.xamp.y2m)
let vtp = v(tp) - v(xdut.y3)
wrdata tm_analog.dat v(out) vin vy3 vid vtp
.endc
.end
