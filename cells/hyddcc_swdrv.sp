* hyddcc_swdrv: VDD-domain switch driver of the test switches (architecture section 3).
* Inputs t1 t2 t3 from the level shifters (one-hot, all low in normal mode).
*   S1 = not t2  S2 = t2  S3 = not t1  S4 = t1  S5 = t3 ; sN drives the NMOS gate, sNb the PMOS.
* Break-before-make, S1/S2 and S3/S4: each pair is a pair of NOR gates cross-coupled through the
* complement of the other switch's PMOS drive, taken after its inverter (q = not sNb): a switch
* turns on only once the other's NMOS gate is low AND its PMOS gate is high. Both NORs always
* have one input set by t, so the state is decided by t alone (no settling by mismatch).
* Sizes: hv minimum L 0.45 um; inverters NMOS 1 um / PMOS 2 um; NOR2 NMOS 1 um each / PMOS
* 4 um in series. Each sN/sNb drives one or two tgate gates (about 0.1 to 0.3 pF): edges of a
* few ns, far inside the 10 MHz SCLK period. No static current (CMOS only).

* inverter, hv, VDD domain
.subckt hyddcc_swdrv_inv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hyddcc_swdrv_inv

* skewed inverter for the cross-coupling: trip near 0.8 VDD (PMOS 4 um, NMOS 0.3 um x 2 um long),
* so the other switch may start on only once this PMOS gate is within ~20 % of VDD of the rail;
* its slow falling output adds the rest of the break-before-make gap
.subckt hyddcc_swdrv_qinv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMN y a vss vss sg13_hv_nmos w=0.3u l=2u ng=1
.ends hyddcc_swdrv_qinv

* two-input NOR, hv, VDD domain (series PMOS at 2x the inverter's width)
.subckt hyddcc_swdrv_nor2 a b y vdd vss
XMPA m a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMPB y b m vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMNA y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMNB y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hyddcc_swdrv_nor2

* break-before-make pair: son = t (switch on with t), soff = not t
.subckt hyddcc_swdrv_bbm t soff soffb son sonb vdd vss
XIT t tb vdd vss hyddcc_swdrv_inv
* off-side switch: on while t low, and only once the on-side PMOS gate is back high
XNOFF t qon soff vdd vss hyddcc_swdrv_nor2
XIOFF soff soffb vdd vss hyddcc_swdrv_inv
XQOFF soffb qoff vdd vss hyddcc_swdrv_qinv
* on-side switch: on while t high, and only once the off-side PMOS gate is back high
XNON tb qoff son vdd vss hyddcc_swdrv_nor2
XION son sonb vdd vss hyddcc_swdrv_inv
XQON sonb qon vdd vss hyddcc_swdrv_qinv
.ends hyddcc_swdrv_bbm

.subckt hyddcc_swdrv t1 t2 t3 s1 s2 s3 s4 s5 s1b s2b s3b s4b s5b vdd vss
* S1 (inputs to Y1/Y2) off and S2 (inputs to VMID) on in mode 2
XB12 t2 s1 s1b s2 s2b vdd vss hyddcc_swdrv_bbm
* S3 (y3 net to FB) off and S4 (y3 net to VCMREF) on in mode 1
XB34 t1 s3 s3b s4 s4b vdd vss hyddcc_swdrv_bbm
* S5 (FB to TP) follows t3: two inverters for s5, one for s5b
XI5A t3 s5b vdd vss hyddcc_swdrv_inv
XI5B s5b s5 vdd vss hyddcc_swdrv_inv
.ends hyddcc_swdrv
