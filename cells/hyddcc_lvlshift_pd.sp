* hyddcc_lvlshift_pd: vddl to VDD for t5 (power-down), with no static current in either state
* The load of n1 is switched off by out itself once the stack has pulled n1 low, so in high
* costs leakage only. Feedback alone would hold either state, so each input state also has a
* path that decides it: the stack with in high, inb pulling out low with in low, and a
* diode-limited starter on n1 with vddl absent. out is low whenever in is low or vddl is absent.
.subckt hyddcc_lvlshift_pd in out vddl vdd vss

* inverse of in on vddl; long channels for low leakage
XMPI inb in vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1
XMNI inb in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* pull-down stack, each W/L 18 against the load's 0.5: n1 under 0.1 V with the load fully on
XMNS n1 in m1 vss sg13_hv_nmos w=8u l=0.45u ng=1
* open with vddl absent, whatever in does
XMNE m1 vddl vss vss sg13_hv_nmos w=8u l=0.45u ng=1

* load of n1, gated by out: on while out is low, off once out has risen
XMPL n1 out vdd vdd sg13_hv_pmos w=0.3u l=0.6u ng=1

* starter for vddl absent: two long PMOS diodes put the source of MPV 1.3 to 1.6 V under VDD,
* so a vddl at 1.08 V or more holds MPV in subthreshold (7 nA typical, 16 nA fast_cold into the
* stack with in high), while vddl at 0 V lets it raise n1 past the inverter's threshold
XMPD1 d1 d1 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMPD2 st st d1 d1 sg13_hv_pmos w=0.3u l=10u ng=1
XMPV n1 vddl st st sg13_hv_pmos w=0.3u l=4u ng=1
* with out low, the chain's inner nodes held at VDD: left to leakage, they stopped the whole
* amplifier's operating point at fast_cold
XMT1 d1 out vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1
XMT2 st out vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1

* holds out low while VDD ramps and the load is still below threshold
XCU vdd n1 cap_cmim w=4u l=4u

* output inverter: weak PMOS, so that MNR wins against it when in falls; strong NMOS, so that
* the threshold sits low enough for the starter
XMPO out n1 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1
XMNO out n1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* in low: pulls out low at once, which turns the load on and releases n1
XMNR out inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends hyddcc_lvlshift_pd
