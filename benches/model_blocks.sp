hyddcc model: block simulations that set the Verilog-A model's parameters
* Runs in the model bench's folder, which holds the corner's header and the cells.
* Each block sits in its own use: the core with the input switches, S3 and S4, R1 and R1r and
* the wire loads, Y3 driven through S3 and Z held at VCMREF; each op-amp open loop with the load
* that it drives in the amplifier.
* The defaults come before the header, since the last .param wins.
.param vcm=1.65 cy3=0.6p
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vcmr vcmref 0 1.65

* core, driven at inp and inn through 1 kOhm
Iibm 0 ibm 10u
Iibr 0 ibr 10u
Vcm scm 0 dc {vcm} ac 0
Vvd vdp 0 dc 0 ac 0
Evp sp scm vdp 0 0.5
Evn sn scm vdp 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k
XS1p inp y1m vdd 0 vdd 0 hyddcc_tgate
XS1n inn y2m vdd 0 vdd 0 hyddcc_tgate
XS2p y1m mid 0 vdd vdd 0 hyddcc_tgate
XS2n y2m mid 0 vdd vdd 0 hyddcc_tgate
* Y3 is driven through S3, as the ROFB amplifier drives it, since both DDCCs' Y3 draw a current
* from the common mode whose drop across S3 is as large as their errors near 1 MHz. Vsy3 reads
* the DDCCs' own Y3 current for cy3.
Vy3 fb vcmref dc 0 ac 0
XS3c fb y3 vdd 0 vdd 0 hyddcc_tgate
XS4c y3 vcmref 0 vdd vdd 0 hyddcc_tgate
Vsy3 y3 y3c dc 0
Vzm zm vcmref dc 0 ac 0
Vzr zr vcmref dc 0 ac 0
XC inp inn mid y1m y2m y3c xm zm xr zr ibm ibr vdd vdd 0 hyddcc_core
Xgn xm zm xr vcmref 0 hyddcc_gain_net
XWc inp inn y1m y2m mid y3 xm xr zm zr 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hyddcc_wires

* gain resistors alone
Vga ga vcmref dc 0 ac 0
Vgb gb vcmref dc 0 ac 0
Vgc gc vcmref dc 0 ac 0
Xgr ga gb gc vcmref 0 hyddcc_gain_net

* ROFB network alone: Rin from zr, the Rf and Rcomp-Ccomp branch from fb, into ns
Vnz nz vcmref dc 0 ac 0
Vnf nf vcmref dc 0 ac 0
Vns nn vcmref dc 0
Xnr nz nn nf 0 hyddcc_rofb_net

* output network alone: R4 from out, R3 to VCMREF, into fbn
Vqo qo vcmref dc 0 ac 0
Vqf qf vcmref dc 0 ac 0
Xqn qo qf vcmref 0 hyddcc_out_net

* ROFB amplifier open loop in use: DC closed through 1 GH, AC on inn through 1 F; it drives
* its network (ns and zr at VCMREF), S3, S4, the y3 wire and both DDCCs' Y3 (cy3, from the core)
Iibr2 vdd ibr2 10u
XRA vcmref rinn rout ibr2 vdd vdd 0 hyddcc_rofb_amp
Lrb rout rinn 1g
Crb rinn rac 1
Vrac rac 0 dc 0 ac 0
XRN vcmref vcmref rout 0 hyddcc_rofb_net
XS3 rout ry3 vdd 0 vdd 0 hyddcc_tgate
XS4 ry3 vcmref 0 vdd vdd 0 hyddcc_tgate
Cy3 ry3 0 {cy3}
XWr 0 0 0 0 0 ry3 0 0 0 0 rout 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hyddcc_wires

* output amplifier open loop in use: 10 pF || 10 kOhm and its network
Iibo vdd ibo 10u
XOA vcmref oinn oout ibo vdd vdd 0 hyddcc_out_amp
XON oout ofbn vcmref 0 hyddcc_out_net
Lob ofbn oinn 1g
Cob oinn oac 1
Voac oac 0 dc 0 ac 0
CLo oout 0 10p
RLo oout 0 10k
XWo 0 0 0 0 0 0 0 0 0 0 0 0 0 ofbn oout 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hyddcc_wires

* output amplifier in use, gain 6, for its output swing
Iibs vdd ibs 10u
Vsw sin 0 dc 1.65
XSA sin sfbn sout ibs vdd vdd 0 hyddcc_out_amp
XSN sout sfbn vcmref 0 hyddcc_out_net
CLs sout 0 10p
RLs sout 0 10k

.control
op
echo "op_done = 1"
let vmid_op = v(mid)
echo "vmid_op = $&vmid_op"

* common mode, differential, Y3, then Z admittances
alter vcm acmag=1
ac dec 20 1k 10meg
wrdata blk_cm.txt v(inp) v(inn) v(mid) v(xm) v(xr) i(vzm) i(vzr)
alter vcm acmag=0
alter vvd acmag=1
ac dec 20 1k 10meg
wrdata blk_dm.txt v(inp) v(inn) v(xm) i(vzm) i(vzr) i(evp)
alter vvd acmag=0
alter vy3 acmag=1
ac dec 20 1k 10meg
wrdata blk_y3.txt v(xm) v(xr) i(vzm) i(vzr) i(vsy3)
alter vy3 acmag=0
alter vzm acmag=1
alter vzr acmag=1
ac dec 20 1k 10meg
wrdata blk_z.txt i(vzm) i(vzr)
alter vzm acmag=0
alter vzr acmag=0

* resistors and Ccomp
alter vga acmag=1
alter vgb acmag=1
alter vgc acmag=1
alter vnz acmag=1
alter vqo acmag=1
ac dec 1 1k 1meg
wrdata blk_res1.txt i(vga) i(vgb) i(vgc) i(vnz) i(vqf) i(vns)
alter vnz acmag=0
alter vqo acmag=0
alter vnf acmag=1
alter vqf acmag=1
ac dec 1 1k 1meg
wrdata blk_res2.txt i(vns) i(vqf)
alter vnf acmag=0
alter vqf acmag=0

* Y3 load of both DDCCs at 1 MHz, then both op-amps open loop
let ay3 = ac3.i(vsy3)
let cy3_f = abs(imag(ay3[20*3]))/(2*pi*1e6)
echo "cy3_pf = $&cy3_f"
alterparam cy3 = $&cy3_f
reset
alter vrac acmag=1
alter voac acmag=1
ac dec 20 1k 100meg
wrdata blk_amp.txt v(rout) v(rinn) v(oout) v(oinn)
dc vsw 1.2 2.1 0.01
wrdata blk_swing.txt v(sout)
.endc
.end
