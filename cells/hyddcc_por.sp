* hyddcc_por: vddl power-on reset, por_n low while vddl is under its trip (0.68 to 0.84 V over
* the corners) and for a timer's charge time after vddl passes it
* The trip compares the subthreshold currents of a PMOS and an NMOS whose gates take fixed
* fractions of vddl, so it follows the difference of their thresholds, which holds far better
* over process and temperature than either threshold alone. No latch and no keeper: every node
* is a plain function of vddl and c, and c has a path in every state.
.subckt hyddcc_por vddl por_n vss

* divider, 13.6 MOhm of rhigh: 0.1 uA at typical, the cell's only static current
* g at 0.5 vddl, gl at 0.27 vddl
XR1 vddl g vss rhigh w=0.5u l=2500u
XR2 g gl vss rhigh w=0.5u l=1150u
XR3 gl vss vss rhigh w=0.5u l=1350u

* level sense: a high once the PMOS at Vsg = 0.5 vddl outruns the NMOS at Vgs = 0.27 vddl.
* W/L 3 to 1 for the PMOS's lower mobility, long channels for a few nA at the trip.
XMPS a g vddl vddl sg13_lv_pmos w=0.45u l=30u ng=1
XMNL a gl vss vss sg13_lv_nmos w=0.15u l=30u ng=1

* long pull-up: a rises slowly, so this inverter's crowbar current is kept small
XMPB ab a vddl vddl sg13_lv_pmos w=0.15u l=2u ng=1
XMNB ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* timer: 2 pF charged through 4.5 MOhm of rhigh once vddl is above the trip. por_n stays low
* 2.9 us (fast_cold) to 9.1 us (slow_cold) after vddl is within 10 % of its final value; a long
* PMOS in place of the resistor spread the same time from 3.9 to 20 us. A wide NMOS empties
* the capacitor within tens of ns when vddl drops under the trip, even at 0.5 V.
XMPT ct ab vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
XRT ct c vss rhigh w=0.5u l=1650u
XMNT c ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCT c vss cap_cmim w=37u l=37u

* output: long devices in the first stage limit its crowbar current while c crosses; three
* more stages give por_n a 0.5 ns edge at slow_hot. With two stages por_n rose over 47 ns there,
* and that slow edge into the controller stopped the transient as it released.
XMPC cb c vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1
XMNC cb c vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XMP2 n2 cb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 n2 cb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 n3 n2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPO por_n n3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMNO por_n n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends hyddcc_por
