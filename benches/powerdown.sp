hyddcc powerdown: idle currents in code 1101 and the wake-up time, transistor transient
* The whole amplifier with its controller. Supplies, VCMREF, IREF and the inputs (vcm, 5 mV
* apart) ramp together over 10 us; RST_N is held high, so only the power-on reset clears the
* controller. 1101 is loaded with SLE at 20.42 us, 0000 with SLE at 80.42 us. powerdown.py reads
* the idle currents over 60 to 79.9 us and the wake-up from the second SLE.
.param vcm=1.65
.param vd=5m
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
* first-order gear: with second order the run stopped at slow_cold as the power-on reset released
.options method=gear maxord=1

* supplies; IREF has a source of its own at VDD's level, so VDD's current leaves it out
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vddl})
VCMREF vcmref 0 PWL(0 0 10u 1.65)
VIREF vref 0 PWL(0 0 10u {vdd})
IREF vref iref PWL(0 0 10u 10u)
VRST rst_p 0 PWL(0 0 10u {vddl})

* inputs through 1 kOhm
VCP cp 0 PWL(0 0 10u {vcm})
VSP inp_s cp PWL(0 0 10u {vd/2})
VSN inn_s cp PWL(0 0 10u {-vd/2})
RSP inp_s inp 1k
RSN inn_s inn 1k

* loads
CL out 0 10p
RL out 0 10k
CTP tp 0 10p
RTP tp 0 10Meg

* serial port, 1 ns edges through the tester channels: SCLK rises at 50, 150, 250 and 350 ns after 20 us
* and after 80 us, SDI changes 48 ns ahead of each rising edge, SLE rises at 420 ns
VCK ck 0 PWL(0 0 20.05u 0 20.051u {vddl} 20.1u {vddl} 20.101u 0 20.15u 0 20.151u {vddl}
+ 20.2u {vddl} 20.201u 0 20.25u 0 20.251u {vddl} 20.3u {vddl} 20.301u 0 20.35u 0 20.351u {vddl}
+ 20.4u {vddl} 20.401u 0 80.05u 0 80.051u {vddl} 80.1u {vddl} 80.101u 0 80.15u 0 80.151u {vddl}
+ 80.2u {vddl} 80.201u 0 80.25u 0 80.251u {vddl} 80.3u {vddl} 80.301u 0 80.35u 0 80.351u {vddl}
+ 80.4u {vddl} 80.401u 0)
* 1101, MSB first; 0000 holds SDI low
VDI di 0 PWL(0 0 20.002u 0 20.003u {vddl} 20.202u {vddl} 20.203u 0 20.302u 0 20.303u {vddl}
+ 20.402u {vddl} 20.403u 0)
VLE le 0 PWL(0 0 20.42u 0 20.421u {vddl} 20.47u {vddl} 20.471u 0 80.42u 0 80.421u {vddl}
+ 80.47u {vddl} 80.471u 0)

* tester channels: each source through 1 kOhm into a 1 pF pad, as in the test-mode decks
RRST rst_p rst_n 1k
RCK ck sclk 1k
RDI di sdi 1k
RLE le sle 1k
CRST rst_n 0 1p
CCK sclk 0 1p
CDI sdi 0 1p
CLE sle 0 1p

Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* KLU, as in every deck of the whole amplifier with its controller but testmode's (NOTES.md
* entry 81); with Sparse 1.3 this transient stopped at fast_cold
.options klu
.control
save i(VDD) i(VDDL) i(VIREF) i(VCMREF) v(out) v(iref)
tran 10n 130u 0 10n uic
wrdata pd_wave.txt i(VDD) i(VDDL) i(VIREF) i(VCMREF) v(out) v(iref)
let last = length(time) - 1
let t_end = time[last]
echo "pd_t_end: $&t_end"
.endc
.end
