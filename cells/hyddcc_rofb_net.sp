* hyddcc_rofb_net: Rin, Rf = 0.6 Rin and the Rcomp-Ccomp branch of the ROFB amplifier
* rppd 258.5 Ohm/sq plus about 34 Ohm of heads (typical), bulk at vss; cap_cmim 1.5 fF/um^2
.subckt hyddcc_rofb_net zr ns fb vss

* Rin 60 kOhm, (60000 - 34)/258.5 = 232 squares
XRin zr ns vss rppd w=1u l=232u b=0

* Rf 36 kOhm: T0 = alpha Rf/R1r = 36 with R1r = 1 kOhm
XRf ns fb vss rppd w=1u l=139.1u b=0

* Rcomp 750 Ohm, (750 - 34)/129.25 = 5.54 um: zero at 4.4 MHz, near the zr pole (Rin with
* about 0.75 pF of Z node and wire). The gain margin comes from the amplifier's speed, not from
* a lower Rcomp, which only pulls the crossover under 3 MHz.
XRc ns nc vss rppd w=2u l=5.54u b=0

* Ccomp 48 pF (178 x 178 um): crossover near alpha/(2 pi R1r Ccomp), 3.3 MHz at slow_hot and
* slow_cold with the wire loads
XCc nc fb cap_cmim w=178u l=178u
.ends hyddcc_rofb_net
