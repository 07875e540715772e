* hyddcc bench conditions for the AC and noise benches: steady supplies, the controller's inputs
* low (RST_N also held by its pull-down, so reset and normal mode), each input through 1 kOhm
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VCMREF vcmref 0 1.65
IREF vdd iref 10u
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
