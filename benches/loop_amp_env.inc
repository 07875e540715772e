* Conditions for the benches that use the analog level hyddcc_amp directly (loops opened by a
* probe, or the mode set at the level-shifter inputs): the same supplies, references and loads
* as benches/hyddcc_env.inc, the inputs at vcm through 1 kOhm, no controller.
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
RTP tp 0 10Meg
* Operating-point guesses for the DUT xdut (generated; see benches/make_nodeset.py).
.include benches/nodeset_amp.inc
