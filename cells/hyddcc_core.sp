.subckt hyddcc_core inp inn mid y1m y2m y3 xm zm xr zr ibm ibr pdb vdd vss
* main DDCC: Vxm = Vy1m - Vy2m + Vy3
XDM y1m y2m y3 xm zm ibm pdb vdd vss hyddcc_ddcc
* redundant DDCC, Y1 = Y2 = VMID: Vxr = Vy3, it sees the common mode only
XDR mid mid y3 xr zr ibr pdb vdd vss hyddcc_ddcc
XDIV inp inn mid vss hyddcc_divider
.ends hyddcc_core

.subckt hyddcc_ddcc y1 y2 y3 x z ib pdb vdd vss

* bias
* ib diode, 1.4 uA/sq (moderate inversion) so the tails keep Vds >= 0.3 V at vcm 1.3 V;
* L = 4 um for the tails' output resistance (pair-A gm and e move with vcm through it)
XMNB0 ib ib vss vss sg13_hv_nmos w=28u l=4u ng=2
* 10 uA into the PMOS bias diode
XMNB1 pb ib vss vss sg13_hv_nmos w=28u l=4u ng=2
* PMOS bias diode, 10 uA; W/L 60 puts the sources' Vdsat near 0.165 V at slow_hot (0.205 V at
* W/L 20), which MPB2 needs under ncp
XMPB0 pb pb vdd vdd sg13_hv_pmos w=60u l=1u ng=2
* 10 uA into the sink diode nb2
XMPB1 nb2 pb vdd vdd sg13_hv_pmos w=60u l=1u ng=2
* sink bias diode, 10 uA/sq: strong inversion (gm/Id ~4) keeps the X-to-Z copy error low
XMNB2 nb2 nb2 vss vss sg13_hv_nmos w=7u l=7u ng=1
* 10 uA into the pair-cascode generator
XMPB2 ncp pb vdd vdd sg13_hv_pmos w=60u l=1u ng=2
* replica of the pair cascodes at 1/15 of their current
XMNC1R ncp ncp nr vss sg13_hv_nmos w=8u l=1u ng=1
* 10 uA x 148 kOhm: pair drains (a', b') at 1.50 V (1.37 fast_cold, 1.63 slow_hot), so at vcm
* 2.0 V pair A keeps 0.19 V over Vdsat at fast_cold and MPB2 0.05 V at slow_hot. 294 um left
* MPB2 2 mV into triode at slow_hot; shorter lowers pair A's Vds and with it CMRR at vcm 2.0 V.
XRC1 nr vss vss rppd w=0.5u l=285u b=0
* 10 uA into the sink-cascode generator
XMPB3 ncs pb vdd vdd sg13_hv_pmos w=60u l=1u ng=2
* replica of the sink cascodes (W 1/6 of theirs at 1/6 of the current)
XMNC2R ncs ncs ns2 vss sg13_hv_nmos w=6.7u l=1u ng=1
* replica of the sinks: the sinks sit at Vds = Vgs(nb2)
XMNS2R ns2 ns2 vss vss sg13_hv_nmos w=7u l=7u ng=1

* input stage
* fingers of 20 to 30 um, each row tied below and either tied above (the cascode and PMOS
* rows carry a tap of their own there) or under a tied row (LU.a, LU.b), for fewer extracted
* devices
* tails, 150 uA each (15 x MNB0); uncascoded for headroom at vcm 1.3 V, 3.0 V.
* tail A 1 % narrower: at vcm 2.0 V its higher Vds raises its current about 2 % over tail B's,
* and the pairs' gm with it, so alpha stays under 1.0 over vcm (0.98 to 1.0)
XMTA ta ib vss vss sg13_hv_nmos w=415.8u l=4u ng=14
XMTB tb ib vss vss sg13_hv_nmos w=420u l=4u ng=14
* pair A (y1, y2): W L = 270 um^2 each for 0.6 mV sigma(dVt); weak/moderate inversion for gm
XMA1 ap y1 ta vss sg13_hv_nmos w=180u l=1.5u ng=6
XMA2 bp y2 ta vss sg13_hv_nmos w=180u l=1.5u ng=6
* pair B (y3, x): same as pair A, so the two pairs' gm ratio is 1
XMB1 ap y3 tb vss sg13_hv_nmos w=180u l=1.5u ng=6
XMB2 bp x  tb vss sg13_hv_nmos w=180u l=1.5u ng=6
* shared cascodes: 150 uA each side, raise node a's resistance to the PMOS mirror's ro;
* W 120: Vgs - Vt near 0.12 V, so the cascode gate fits under VDD at 3.0 V, and gm_c puts
* the a'/b' poles well above the X-loop crossover
XMC1 a ncp ap vss sg13_hv_nmos w=120u l=1u ng=4
XMC2 b ncp bp vss sg13_hv_nmos w=120u l=1u ng=4
* PMOS mirror load, 150 uA each; 180 um^2 for the load's share of offset (0.4 mV);
* L 1.5 keeps the mirror pole near 100 MHz
XMPM1 b b vdd vdd sg13_hv_pmos w=120u l=1.5u ng=4
XMPM2 a b vdd vdd sg13_hv_pmos w=120u l=1.5u ng=4

* X-loop compensation at node a: C_A (with the X/Z PMOS gates) sets the dominant pole,
* R_A in series adds a zero near 100 MHz against the X-node pole (R1 x C_x)
XCA vdd na cap_cmim w=27u l=27u
XRA na a vss rppd w=2u l=11u b=0

* X stage and its Z copy
* X PMOS, 60 uA quiescent (class A: X sinks up to 60 uA, VCMREF - 50 mV into 1 kOhm at
* slow_hot); 300 um^2: copy error about 0.3 mV sigma with the sinks; Z PMOS drawn identically
XMPX x a vdd vdd sg13_hv_pmos w=200u l=1.5u ng=8
XMPZ z a vdd vdd sg13_hv_pmos w=200u l=1.5u ng=8
* NMOS sinks, 60 uA (6 x MNB2), 294 um^2 each, strong inversion (gm/Id ~4) for the copy error
XMSX sx nb2 vss vss sg13_hv_nmos w=42u l=7u ng=4
XMSZ sz nb2 vss vss sg13_hv_nmos w=42u l=7u ng=4
* sink cascodes: raise r_oz; X drawn as Z so the copies see equal Vds
XMCX x ncs sx vss sg13_hv_nmos w=40u l=1u ng=2
XMCZ z ncs sz vss sg13_hv_nmos w=40u l=1u ng=2

* power-down (pdb low): pulls a to VDD. With ib off, only the mirror's subthreshold current,
* which fades as b rises, charges the X and Z gates and C_A, so a stays low and the X and Z
* PMOS feed R1 and R2 (about 1 uA at typical 60 us after power-down). Off, it adds a few fF to a.
XMPA a pdb vdd vdd sg13_hv_pmos w=4u l=1u ng=1
.ends hyddcc_ddcc

.subckt hyddcc_divider inp inn mid vss
* arm P: 1360 Ohm/sq x 255 sq, above 200 kOhm with bcs resistors at 125 C (225 kOhm at
* fast process, 3.0 V, 125 C), the lowest point of the ranges; drawn as three 85 um segments
XRP inp mid vss rhigh w=1u l=255u b=0
* arm N drawn as arm P (5 % mismatch coefficient: 255 um^2 gives 0.3 %)
XRN inn mid vss rhigh w=1u l=255u b=0
* shunt 7.8 pF, 11 x VMID's extracted load (0.7 pF: the redundant pair A gates in common
* mode and wiring), so |1 - k| at 1 MHz, about C_mid/(2 C + C_mid), stays under 5 %;
* PLUS on mid, so the bottom plate's substrate capacitance loads the driven input
XCP mid inp cap_cmim w=72u l=72u
XCN mid inn cap_cmim w=72u l=72u
.ends hyddcc_divider
