hyddcc ac: differential gain at 10 kHz, -3 dB bandwidth, alpha of the main DDCC
* The amplifier (top level hyddcc, loops closed, normal mode) with a 1 V AC differential input
* split +-0.5 V about vcm. A second, bare core with ideal bias sources and its Z held at VCMREF
* by a 0 V source gives alpha = Iz/Ix and Iz*R1/Vd (F5), at the same vcm.
.param vcm=1.65
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include cells/hyddcc.sp
.include benches/hyddcc_env.inc
VIP inp_s 0 dc {vcm} ac 0.5
VIN inn_s 0 dc {vcm} ac 0.5 180
Xdut inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl 0 hyddcc
* alpha fixture: the core alone, Y3 at VCMREF, X into R1 = 1 kOhm, Z into a 0 V source at VCMREF.
VAP ap 0 dc {vcm} ac 0.5
VAN an 0 dc {vcm} ac 0.5 180
IBM vdd aibm 10u
IBR vdd aibr 10u
Xa ap an amid ap an vcmref ax az axr azr aibm aibr vdd 0 hyddcc_core
VAX ax axs 0
RA1 axs vcmref 1k
VAZ az vcmref 0
RAR axr vcmref 1k
VAZR azr vcmref 0
.control
ac dec 40 1k 1G
wrdata ac_out.txt v(out) i(vaz) i(vax)
.endc
.end
