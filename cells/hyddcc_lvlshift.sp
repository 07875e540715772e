* hyddcc_lvlshift: vddl (1.2 V) to VDD level shifter, single-ended (design review F6).
* out = in, in the VDD domain. out is low whenever in is low OR vddl is absent: the pull-down
* stack needs both in and vddl high, and a weak always-on PMOS holds n1 at VDD otherwise.
* No cross-coupled latch: every state is set by in and vddl, never by mismatch.
* benches/tm_lvlshift.sp: static current in high 1.0 uA typical, 0.94 slow_cold, 1.62 fast_cold
* (the load PMOS through the stack); in low, leakage only (< 10 pA). Delay in to out: rising
* 1.3 ns typical, 2.1 ns slow_cold (vddl 1.08 V); falling 34 to 56 ns (the weak load).
.subckt hyddcc_lvlshift in out vddl vdd vss
* weak load: hv PMOS, gate at vss, L 30 um sets ~1 uA at VDD 3.3 V (the in-high static current;
* 3 uA with L 10 um); it pulls n1 back to VDD in ~0.1 us when in falls
XMPL n1 vss vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1
* n1 to VDD coupling, 24 fF against ~10 fF to ground: while VDD ramps and the load PMOS is still
* off, n1 follows VDD at 0.7 of it, so out cannot glitch high (without it: 0.8 V at VDD ~1 V)
XCU vdd n1 cap_cmim w=4u l=4u
* pull-down stack, hv NMOS (gates see 1.08 V at slow: Vov ~0.3 V at -40 C). Each W/L 4/0.45,
* ~13x the load's W/L, so the stack wins by far at slow_cold, vddl 1.08 V (out 3.0 V there)
XMNI n1 in m1 vss sg13_hv_nmos w=4u l=0.45u ng=1
* vddl-present gate: the stack is open when vddl is absent, whatever in does (a floating in)
XMNE m1 vddl vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* output inverter, VDD domain: trip near VDD/2, PMOS 2x NMOS
XMPO out n1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNO out n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends hyddcc_lvlshift
