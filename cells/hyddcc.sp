.subckt hyddcc inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl vss
* loops closed: y3, ns and fbn join their port pairs
Xamp inp inn out vcmref iref tp t1 t2 t3 t4 t5 y3 y3 ns ns fbn fbn vdd vddl vss hyddcc_amp

* rst_n pull-down, 500 kOhm rhigh (338 squares at 1478 Ohm/sq), 2.4 uA when driven at 1.2 V.
* A floating RST_N reads as a reset, so the part stays in normal mode.
XRpd rst_n vss vss rhigh w=1u l=338u b=0

* power-on reset, ANDed with rst_n inside the controller, clears the mode register with RST_N tied high
Xpor vddl por_n vss hyddcc_por
Xctrl sclk sdi sle rst_n por_n sdo t1 t2 t3 t4 t5 vddl vss hyddcc_ctrl
.ends hyddcc
