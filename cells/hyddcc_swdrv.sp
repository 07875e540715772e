* hyddcc_swdrv: VDD-domain switch driver, S1 = not t2, S2 = t2, S3 = not t1, S4 = t1, S5 = t3,
* S6 = t4, pd = t5
* Each pair breaks before it makes without a latch: the switch that turns on waits for t and
* t delayed to agree, the one that turns off follows t at once. Every node is a plain gate of
* t, so each input has exactly one DC solution.

.subckt hyddcc_swdrv_inv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hyddcc_swdrv_inv

* slow inverter of the delay line: long channels set the break-before-make gap
.subckt hyddcc_swdrv_dinv a y vdd vss
XMP y a vdd vdd sg13_hv_pmos w=1u l=3u ng=1
XMN y a vss vss sg13_hv_nmos w=0.5u l=3u ng=1
.ends hyddcc_swdrv_dinv

* series pmos at twice the inverter's width
.subckt hyddcc_swdrv_nor2 a b y vdd vss
XMPA m a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMPB y b m vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMNA y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMNB y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hyddcc_swdrv_nor2

* series nmos at twice the inverter's width
.subckt hyddcc_swdrv_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMPB y b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNA y a m vss sg13_hv_nmos w=2u l=0.45u ng=1
XMNB m b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends hyddcc_swdrv_nand2

* son = t and td, soff = not (t or td)
.subckt hyddcc_swdrv_bbm t soff soffb son sonb vdd vss

* delay line, four stages
XD1 t d1 vdd vss hyddcc_swdrv_dinv
XD2 d1 d2 vdd vss hyddcc_swdrv_dinv
XD3 d2 d3 vdd vss hyddcc_swdrv_dinv
XD4 d3 td vdd vss hyddcc_swdrv_dinv

* on side
XNA t td sonb vdd vss hyddcc_swdrv_nand2
XION sonb son vdd vss hyddcc_swdrv_inv

* off side
XNO t td soff vdd vss hyddcc_swdrv_nor2
XIOFF soff soffb vdd vss hyddcc_swdrv_inv
.ends hyddcc_swdrv_bbm

.subckt hyddcc_swdrv t1 t2 t3 t4 t5 s1 s2 s3 s4 s5 s6 s1b s2b s3b s4b s5b s6b pd pdb vdd vss
XB12 t2 s1 s1b s2 s2b vdd vss hyddcc_swdrv_bbm
XB34 t1 s3 s3b s4 s4b vdd vss hyddcc_swdrv_bbm
XI5A t3 s5b vdd vss hyddcc_swdrv_inv
XI5B s5b s5 vdd vss hyddcc_swdrv_inv
XI6A t4 s6b vdd vss hyddcc_swdrv_inv
XI6B s6b s6 vdd vss hyddcc_swdrv_inv
XIPA t5 pdb vdd vss hyddcc_swdrv_inv
XIPB pdb pd vdd vss hyddcc_swdrv_inv
.ends hyddcc_swdrv
