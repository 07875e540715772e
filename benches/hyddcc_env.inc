* hyddcc bench conditions for the AC and noise benches (architecture, section 5): steady
* supplies, VCMREF 1.65 V and IREF 10 uA (ideal, the bench's), output 10 pF || 10 kOhm to VSS,
* test pin 10 MOhm || 10 pF, controller inputs low (RST_N also held by its pull-down: reset,
* normal mode). The deck sets .param vcm and drives inp_s/inn_s; each input goes through 1 kOhm.
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VCMREF vcmref 0 1.65
IREF vdd iref 10u
* The reference source's compliance: a clamp to VDD, reverse-biased at the bias cell's 1.7 to
* 1.9 V (leakage ~1e-15 A), so that Newton's method can't run iref away while the cascoded
* diode is still off (ngspice stalled with "trouble with node iref").
DIREF iref vdd dclamp
.model dclamp d(is=1e-15)
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
CTP tp 0 10p
RTP tp 0 10Meg
VSCLK sclk 0 0
VSDI sdi 0 0
VSLE sle 0 0
VRST rst_n 0 0
* Operating-point guesses for the DUT xdut (generated; see benches/make_nodeset.py).
.include benches/nodeset_top.inc
