* hyddcc: the amplifier's top level (architecture, sections 1 to 3): the analog level hyddcc_amp
* with its loop nets joined, the test controller on vddl, its power-on reset and the RST_N
* pull-down. A level that the benches .include (with hyddcc_amp, hyddcc_core and the mapped
* controller); its leaf cells are listed in signoff/hyddcc.toml.
.subckt hyddcc inp inn out vcmref iref tp sclk sdi sle rst_n sdo vdd vddl vss
* y3, ns and fbn each join their pair of ports: the loops closed.
Xamp inp inn out vcmref iref tp t1 t2 t3 y3 y3 ns ns fbn fbn vdd vddl vss hyddcc_amp
* RST_N pull-down: 500 kOhm rhigh (1478 Ohm/sq at w = 1 um: 338 squares), 2.4 uA when driven at
* 1.2 V; a floating RST_N reads low, a reset, so normal mode (F6).
XRpd rst_n vss vss rhigh w=1u l=338u b=0
* Power-on reset on vddl, ANDed with RST_N inside the controller: with RST_N tied high the mode
* register still powers up cleared (second review, case 1).
Xpor vddl por_n vss hyddcc_por
Xctrl sclk sdi sle rst_n por_n sdo t1 t2 t3 vddl vss hyddcc_ctrl
.ends hyddcc
