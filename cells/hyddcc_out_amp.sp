* hyddcc_out_amp: output op-amp, two-stage Miller, used as a non-inverting gain of 6 about
* VCMREF (inp = main DDCC Z node, inn = fbn). Load 10 pF || 10 kOhm plus R3 + R4 = 60 kOhm.
* Stage 1: NMOS pair (inp at 1.45..1.85 V), PMOS mirror load. Stage 2: PMOS common source
* (sources the 10 kOhm load up to 2.65 V), NMOS sink. Miller Cc with an rppd nulling resistor.
* Currents from the 10 uA sunk into ib: tail 50 uA, sink 340 uA; output PMOS 505 uA at
* VCMREF (340 uA sink + 165 uA into 10 kOhm). Quiescent from vdd 0.40 mA (budget 0.45).
.subckt hyddcc_out_amp inp inn out ib pdb vdd vss
* bias: diode for the 10 uA into ib; L = 1u for the mirror's output resistance and match
XMB   ib   ib   vss vss sg13_hv_nmos w=5u   l=1u   ng=1
* tail: 5 x diode -> 50 uA; 2 uA/um keeps Vdsat ~0.15 V under the pair at inp = 1.45 V
XMT   tail ib   vss vss sg13_hv_nmos w=25u  l=1u   ng=5
* input pair: 25 uA each at gm/Id ~13 (gm1 ~0.33 mS); W L = 32 um2 -> sigma(Vt) 1.2 mV each;
* Cgs ~0.1 pF keeps the load on the Z node small (< 0.2 pF)
XM1   d1   inn  tail vss sg13_hv_nmos w=32u  l=1u   ng=2
XM2   d2   inp  tail vss sg13_hv_nmos w=32u  l=1u   ng=2
* mirror load: 25 uA at 2.1 uA/um, same current density as the output PMOS (low systematic offset)
XM3   d1   d1   vdd vdd sg13_hv_pmos w=12u  l=0.5u ng=2
XM4   d2   d1   vdd vdd sg13_hv_pmos w=12u  l=0.5u ng=2
* output PMOS: 20 x the mirror -> 500 uA at the mirror's Vsg, gm2 ~3.5 mS puts the output
* pole (10 pF) near 50 MHz, well above the 1/6 loop's ~13 MHz crossover
XM6   out  d2   vdd vdd sg13_hv_pmos w=240u l=0.5u ng=12
* output sink: 34 x the diode -> 340 uA; sinks the 10k load's 65 uA at 0.65 V with room
XM7   out  ib   vss vss sg13_hv_nmos w=170u l=1u   ng=17
* Miller compensation: Cc 0.55 pF -> gm1 / (2 pi Cc) ~ 95 MHz, unity gain ~70 MHz into the
* load; bottom plate (MINUS) on the low-impedance output. Rz ~7.3 kOhm (>> 1/gm2) sets an LHP
* zero near the output pole: PM 65 deg at fast_cold, 70 deg typical (at feedback 1/6)
XRZ   d2   nc   vss rppd w=1u l=28u b=0
XCC   nc   out  cap_cmim w=19u l=19u
* power-down: the output PMOS off (ib at vss turns off the rest), so OUT is left to its load
XMPD  d2   pdb  vdd vdd sg13_hv_pmos w=1u   l=0.45u ng=1
.ends hyddcc_out_amp
