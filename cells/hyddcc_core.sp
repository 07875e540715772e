* hyddcc_core: the drawn core, main and redundant DDCC and the common-mode divider.
* Non-leaf level: decks .include it (signoff lists its leaf cells until it is drawn).
* The redundant DDCC's Y1 and Y2 both take VMID; both DDCCs share the y3 net.
* The S1 switches from inp/inn to y1m/y2m are at the top, outside the core.
* Ports: inp inn mid y1m y2m y3 xm zm xr zr ibm ibr vdd vss
.subckt hyddcc_core inp inn mid y1m y2m y3 xm zm xr zr ibm ibr vdd vss
* main DDCC: Vxm = Vy1m - Vy2m + Vy3
XDM y1m y2m y3 xm zm ibm vdd vss hyddcc_ddcc
* redundant DDCC: Vxr = Vy3 (its Y1 = Y2 = VMID); it sees the common mode only
XDR mid mid y3 xr zr ibr vdd vss hyddcc_ddcc
* divider: VMID = common mode of inp, inn
XDIV inp inn mid vss hyddcc_divider
.ends hyddcc_core
