hyddcc testmode: transistor transient, the serial register loaded four times at 10 MHz
* The whole amplifier (top level hyddcc: the controller mapped to the kit's standard cells on
* vddl, its power-on reset, level shifters, switch driver, switches). VDD and vddl ramp from 0
* in 10 us with VCMREF, IREF, the inputs and RST_N (held high: the power-on reset alone clears
* the controller), never ahead (F9). The input is vcm plus a 1 mV, 100 kHz differential sine
* from 12 us. SCLK runs 4 cycles for each word (gated bursts), MSB first; SLE rises after each:
*   15.42 us  word 0100  mode 0  normal: gain at 100 kHz, fitted over 20 to 40 us (F11)
*   40.42 us  word 0001  mode 1  ROFB opened: |V(y3) - V(vcmref)|, mean over 45 to 50 us
*   50.42 us  word 1010  mode 2  inputs to VMID: |V(y1m) - V(y2m)| over the input, 52 to 62 us
*   62.42 us  word 0011  mode 3  y3 to TP: |V(tp) - V(y3)|, mean over 67 to 72 us
* Reserved bits [3:2] are mixed in the words. benches/testmode.py fits and judges; it also
* reads the ten switch drives in each mode window against the mode table (switch_errors, F7)
* and the time both switches of a pair conduct after each SLE (overlap_ns).
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
* gear, abstol 100 pA and vntol 10 uV: Newton stalls at SCLK edges otherwise (NOTES.md)
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vddl})
VCMREF vcmref 0 PWL(0 0 10u 1.65)
IREF vdd iref PWL(0 0 10u 10u)
VRST rst_n 0 PWL(0 0 10u {vddl})
VCP cp 0 PWL(0 0 10u {vcm})
VSP inp_s cp SIN(0 0.5m 100k 12u)
VSN inn_s cp SIN(0 -0.5m 100k 12u)
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
CTP tp 0 10p
RTP tp 0 10Meg
* SCLK: a 10 MHz clock (rising at 15.05 us + k 100 ns) gated to four cycles per word
VCK ck 0 PULSE(0 1 15.05u 1n 1n 49n 100n)
VGT gt 0 PWL(0 0 14.99u 0 15u 1 15.4u 1 15.41u 0 39.99u 0 40u 1 40.4u 1 40.41u 0
+ 49.99u 0 50u 1 50.4u 1 50.41u 0 61.99u 0 62u 1 62.4u 1 62.41u 0)
BSCLK sclk 0 V = {vddl}*v(ck)*v(gt)
* SDI: each bit set 2 ns after a falling SCLK edge, 48 ns before the rising one
VSDI sdi 0 PWL(0 0 15.102u 0 15.103u {vddl} 15.202u {vddl} 15.203u 0 40.302u 0 40.303u {vddl}
+ 50.102u {vddl} 50.103u 0 50.202u 0 50.203u {vddl} 50.302u {vddl} 50.303u 0
+ 62.202u 0 62.203u {vddl})
VSLE sle 0 PWL(0 0 15.42u 0 15.421u {vddl} 15.47u {vddl} 15.471u 0
+ 40.42u 0 40.421u {vddl} 40.47u {vddl} 40.471u 0 50.42u 0 50.421u {vddl} 50.47u {vddl} 50.471u 0
+ 62.42u 0 62.421u {vddl} 62.47u {vddl} 62.471u 0)
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
.control
save v(vdd) v(out) v(vcmref) v(inp) v(inn) v(tp) v(xdut.y3) v(xdut.xamp.y1m) v(xdut.xamp.y2m) v(xdut.xamp.s1) v(xdut.xamp.s2) v(xdut.xamp.s3) v(xdut.xamp.s4) v(xdut.xamp.s5) v(xdut.xamp.s1b) v(xdut.xamp.s2b) v(xdut.xamp.s3b) v(xdut.xamp.s4b) v(xdut.xamp.s5b)
tran 2n 72u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata tm_drives.dat v(vdd) v(xdut.xamp.s1) v(xdut.xamp.s2) v(xdut.xamp.s3) v(xdut.xamp.s4) v(xdut.xamp.s5) v(xdut.xamp.s1b) v(xdut.xamp.s2b) v(xdut.xamp.s3b) v(xdut.xamp.s4b) v(xdut.xamp.s5b)
* differences formed here, at full precision, before they are written
let vin = v(inp) - v(inn)
let vy3 = v(xdut.y3) - v(vcmref)
let vid = v(xdut.xamp.y1m) - v(xdut.xamp.y2m)
let vtp = v(tp) - v(xdut.y3)
wrdata tm_analog.dat v(out) vin vy3 vid vtp
.endc
.end
