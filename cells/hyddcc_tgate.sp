* hyddcc_tgate: sg13_hv transmission gate, one cell for every test switch S1..S5.
* On when en = VDD and enb = 0. Signal range 1.3 to 2.0 V (the input common mode).
* Ron, signal 1.0 to 2.3 V (hand sweep, 10 mV across): slow_cold 3.0 V <= 300 Ohm (peak at
* 1.95 V, where the NMOS is nearly cut off by body effect), slow_hot 358, typical 221 (limit 500).
* S1p/S1n matching comes from two instances of this cell drawn side by side.
.subckt hyddcc_tgate a b en enb vdd vss
* NMOS half: carries the low end (1.3 V: Vgs 1.7 V); 4 fingers of 5 um keep the drawn width
* in one row; L at the hv minimum for the least Ron per gate area.
XMN a en b vss sg13_hv_nmos w=20u l=0.45u ng=4
* PMOS half: carries the top end (2.0 V, where the NMOS has Vov ~0.1 V at slow_cold);
* 2x the NMOS width for the hole mobility; 8 fingers of 5 um.
XMP a enb b vdd sg13_hv_pmos w=40u l=0.45u ng=8
.ends hyddcc_tgate
