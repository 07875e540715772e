* bench conditions for decks on the analog level hyddcc_amp (loops opened by a probe, or the
* mode set at the level-shifter inputs): as hyddcc_env.inc, with no controller
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VCMREF vcmref 0 1.65
IREF vdd iref 10u
RSP inp_s inp 1k
RSN inn_s inn 1k
CL out 0 10p
RL out 0 10k
RTP tp 0 10Meg
