* Conditions for the benches that use the analog level hyddcc_amp directly (loops opened by a
* probe, or the mode set at the level-shifter inputs): the same supplies, references and loads
* as benches/hyddcc_env.inc, the inputs at vcm through 1 kOhm, no controller.
* Operating-point options for the whole amplifier: rshunt (1 TOhm from every node), a
* pseudo-transient fallback (optran) and abstol 100 pA, vntol 10 uV let Newton settle where
* plain gmin and source stepping stall (NOTES.md, entry 17).
.options reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 optran=1 1 1 100n 100u 0
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VCMREF vcmref 0 1.65
IREF vdd iref 10u
* The reference source's output resistance: 100 MOhm to 1.8 V, the middle of the bias cell's
* 1.7 to 1.9 V at iref, so that Newton's method can't run iref away while the cascoded diode is
* still off (ngspice stalled with "trouble with node iref"); it moves IREF by 1.2 nA at most.
RIREF iref irefb 100Meg
* the reference pin's capacitance, 5 pF (pad and wiring); the transient stalled at iref
* during the supply ramp without it
CIREF iref 0 5p
VIREFB irefb 0 1.8
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
RTP tp 0 10Meg
