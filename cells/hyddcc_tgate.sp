* hyddcc_tgate: sg13_hv transmission gate, one cell for every test switch S1..S5.
* On when en = VDD and enb = 0. Signal range 1.3 to 2.0 V (the input common mode).
* Ron over the input common mode (tm_tgate, drawn cell): slow_hot 366 Ohm, slow_cold 310 (peak near
* 2.0 V, where the NMOS is nearly cut off by body effect), typical 187 (limit 500).
* The drawn cell is symmetric about the line that a and b run along, so S1p and S1n placed as a
* mirrored pair load inp and inn alike.
.subckt hyddcc_tgate a b en enb vdd vss
* NMOS half: carries the low end (1.3 V: Vgs 1.7 V); 2 fingers of 10 um, a on the outer strips;
* L at the hv minimum for the least Ron per gate area.
XMN a en b vss sg13_hv_nmos w=20u l=0.45u ng=2
* PMOS half: carries the top end (2.0 V, where the NMOS has Vov ~0.1 V at slow_cold);
* 2x the NMOS width for the hole mobility; 4 fingers of 10 um.
XMP a enb b vdd sg13_hv_pmos w=40u l=0.45u ng=4
.ends hyddcc_tgate
