* hyddcc_rofb_net: the ROFB amplifier's network (architecture, sections 1 and 4).
* Rin from the redundant DDCC's Z (zr) into the amplifier's inverting input (ns), Rf from ns to
* its output fb: an inverting stage of gain Rf/Rin = 0.6 about VCMREF. Rcomp + Ccomp across Rf
* set the ROFB loop's dominant pole and a zero: the loop gain is
*   T(s) = alpha (Zf(s)/R1r') r_ozr/(r_ozr + Rin),  Zf = Rf || (Rcomp + 1/(s Ccomp)),
* T0 = alpha Rf/R1r = 36 at low frequency; its crossover is alpha/(2 pi R1r Ccomp), set by R1r
* and Ccomp alone, not by Rf. Ccomp is sized for a crossover near 3 MHz (the second review's
* case 2: at 0.3 to 1 MHz the loop hardly cancels the shared common-mode error at 1 MHz), Rcomp
* puts the zero on the zr-node pole Rin*Cz (about 5 MHz) to hold the phase margin.
* rppd: 258.5 Ohm/sq plus about 34 Ohm of heads (a .op of the kit's model at typical);
* bulk at vss. cap_cmim 1.5 fF/um^2.
.subckt hyddcc_rofb_net zr ns fb vss
* Rin = 60 kOhm: Rf/0.6. w = 1 um keeps it narrow: (60000-34)/258.5 = 232 squares.
XRin zr ns vss rppd w=1u l=232u b=0
* Rf = 36 kOhm: T0 = alpha*Rf/R1r = 36 with R1r = 1 kOhm (>= 30 with r_oz counted, section 4).
XRf ns fb vss rppd w=1u l=139.1u b=0
* Rcomp = 600 Ohm: zero at 1/(2 pi Rcomp Ccomp) = 5 MHz; T at high frequency
* alpha*(Rf||Rcomp)/R1r = 0.6 < 1, so the crossover stays below the zero's flat part.
XRc ns nc vss rppd w=2u l=4.38u b=0
* Ccomp = 53 pF (188 x 188 um): crossover alpha/(2 pi R1r Ccomp) = 3 MHz.
XCc nc fb cap_cmim w=188u l=188u
.ends hyddcc_rofb_net
