hyddcc loop_rofb: ROFB loop gain by a Tian probe at the y3 net; the ROFB amplifier's own loop at ns
* The probe sits in the y3 net between S3 (return side, y3s) and the core's Y3 pin (forward
* side, y3c), the net that hyddcc joins (F3). A second probe in ns, between the ROFB network
* (return, nsn) and the amplifier's inverting input (forward, nsa), gives pm_local_deg in use:
* mode 0, with the ROFB loop cut for AC alone by LB and CB in the y3 net. Cut at ns alone, the
* path fb, y3, zr, Rin, Rf back to fb is a positive loop of its own (T about -1e4 at 100 Hz, an
* open-loop right-half-plane pole), so no margin can be read there with the y3 net closed.
* LB and CB change no operating point; the core's y3 pin, on CB's side, is off fb's load.
* Each probe: a series 0 V source with + on the forward side, and a current source into the
* forward node; four AC runs inject one at a time. tmode = 3 sets mode 3 at the level-shifter
* input t3 and loads the test pin with a 100 pF tester channel (F8); tmode = 4 sets the loop
* screen at t4, with the tester driving the test pin as in the screen bench (a 50 Ohm source
* about VCMREF behind 100 pF), so that Rinj returns ns to an AC ground; tmode = 0 is normal mode.
.param vcm=1.65 tmode=0
.include cells/hyddcc_core.sp
.include cells/hyddcc_amp.sp
.include benches/loop_amp_env.inc
VIP inp_s 0 {vcm}
VIN inn_s 0 {vcm}
.if (tmode == 4)
VTP tps vcmref 0
RTS tps tp 50
CTP tp 0 100p
.else
CTP tp 0 {tmode == 3 ? 100p : 10p}
.endif
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 {tmode == 3 ? vddl : 0}
VT4 t4 0 {tmode == 4 ? vddl : 0}
VT5 t5 0 0
VPY y3c y3l dc 0 ac 1
* AC cut of the y3 net for the ns runs: 1 fH and 1 aF for the y3 runs, 1 MH and 1 F for ns
LB y3l y3s 1e-15
CB y3c 0 1e-18
IPY 0 y3c dc 0 ac 0
VPN nsa nsn dc 0 ac 0
IPN 0 nsa dc 0 ac 0
Xdut inp inn out vcmref iref tp t1 t2 t3 t4 t5 y3s y3c nsa nsn fbn fbn vdd vddl 0 hyddcc_amp
* KLU: each of the four AC runs solves its operating point again, a third faster than with
* Sparse 1.3 and to the same figures
.options klu
.control
ac dec 40 100 1G
wrdata lr_v.txt v(y3s) v(y3c)
alter @VPY[acmag] = 0
alter @IPY[acmag] = 1
ac dec 40 100 1G
wrdata lr_i.txt i(VPY)
alter @IPY[acmag] = 0
alter LB = 1e6
alter CB = 1
alter @VPN[acmag] = 1
ac dec 40 100 1G
wrdata ln_v.txt v(nsn) v(nsa)
alter @VPN[acmag] = 0
alter @IPN[acmag] = 1
ac dec 40 100 1G
wrdata ln_i.txt i(VPN)
.endc
.end
