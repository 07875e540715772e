* hyddcc_lvlshift: vddl to VDD, single-ended; out is low whenever in is low or vddl is absent
* The pull-down stack needs both in and vddl high, and a stiff load holds n1 at VDD otherwise.
* Static current flows only with in high, in a test mode.
.subckt hyddcc_lvlshift in out vddl vdd vss

* load, gate at vss: 55 uA typical, 30 uA slow_hot, 93 uA fast_cold. A weaker load (15 uA)
* let gmin stepping drag n1 to mid-level, and the whole amplifier's operating point failed.
XMPL n1 vss vdd vdd sg13_hv_pmos w=0.3u l=0.6u ng=1

* holds out low while VDD ramps and the load is still below threshold
XCU vdd n1 cap_cmim w=4u l=4u

* pull-down stack, each W/L 18 against the load's 0.5: n1 at 91 mV at slow_cold, vddl 1.08 V
XMNI n1 in m1 vss sg13_hv_nmos w=8u l=0.45u ng=1
* open with vddl absent, whatever in does
XMNE m1 vddl vss vss sg13_hv_nmos w=8u l=0.45u ng=1
* m1 to vss whenever n1 is high, so that m1 has a path with both stack devices off; off while
* the stack pulls n1 low, so no current in any state with vddl present. Only with in high and
* vddl absent does it carry current, 1.7 uA through the load at typical.
XMNM m1 n1 vss vss sg13_hv_nmos w=0.15u l=20u ng=1

XMPO out n1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNO out n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hyddcc_lvlshift
