hyddcc alpha: the main DDCC's current gain alpha = Iz/Ix and Iz*R1/Vd, Z held at VCMREF (F5)
* The core alone: Y1, Y2 at vcm +-0.5 V AC, Y3 at VCMREF, X into R1 = 1 kOhm, Z into a 0 V
* source at VCMREF; each DDCC's 10 uA bias from the bench.
.param vcm=1.65
.include cells/hyddcc_core.sp
VDD vdd 0 {vdd}
VCMREF vcmref 0 1.65
VAP ap 0 dc {vcm} ac 0.5
VAN an 0 dc {vcm} ac 0.5 180
IBM vdd aibm 10u
IBR vdd aibr 10u
Xa ap an amid ap an vcmref ax az axr azr aibm aibr vdd vdd 0 hyddcc_core
VAX ax axs 0
RA1 axs vcmref 1k
VAZ az vcmref 0
RAR axr vcmref 1k
VAZR azr vcmref 0
.control
ac dec 20 1k 10Meg
wrdata alpha_out.txt i(vaz) i(vax)
.endc
.end
