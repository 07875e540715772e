* hyddcc_rofb_net: Rin, Rf = 0.6 Rin and the Rcomp-Ccomp branch of the ROFB amplifier
* rppd 258.5 Ohm/sq plus about 34 Ohm of heads (typical), bulk at vss; cap_cmim 1.5 fF/um^2
.subckt hyddcc_rofb_net zr ns fb vss

* unit: one rppd, w=1u l=46.18u, 11.93 kOhm with its heads; Rin and Rf are interdigitated
* Rin 60 kOhm, five units
XRin_1 zr zr_1 vss rppd w=1u l=46.18u b=0
XRin_2 zr_1 zr_2 vss rppd w=1u l=46.18u b=0
XRin_3 zr_2 zr_3 vss rppd w=1u l=46.18u b=0
XRin_4 zr_3 zr_4 vss rppd w=1u l=46.18u b=0
XRin_5 zr_4 ns vss rppd w=1u l=46.18u b=0

* Rf 36 kOhm, three units: T0 = alpha Rf/R1r = 36 with R1r = 1 kOhm
XRf_1 ns ns_1 vss rppd w=1u l=46.18u b=0
XRf_2 ns_1 ns_2 vss rppd w=1u l=46.18u b=0
XRf_3 ns_2 fb vss rppd w=1u l=46.18u b=0

* Rcomp 750 Ohm, (750 - 34)/129.25 = 5.54 um: zero at 4.4 MHz, near the zr pole (Rin with
* about 0.75 pF of Z node and wire). The gain margin comes from the amplifier's speed, not from
* a lower Rcomp, which only pulls the crossover under 3 MHz.
XRc ns nc vss rppd w=2u l=5.54u b=0

* Ccomp 48 pF, nine 59.3 um squares (the kit's cmim stops at 8 pF each): crossover near
* alpha/(2 pi R1r Ccomp), 3.3 MHz at slow_hot and slow_cold with the wire loads. The bottom
* plates sit on fb, so their substrate load stays off the virtual ground ns.
XCc_1 nc fb cap_cmim w=59.3u l=59.3u
XCc_2 nc fb cap_cmim w=59.3u l=59.3u
XCc_3 nc fb cap_cmim w=59.3u l=59.3u
XCc_4 nc fb cap_cmim w=59.3u l=59.3u
XCc_5 nc fb cap_cmim w=59.3u l=59.3u
XCc_6 nc fb cap_cmim w=59.3u l=59.3u
XCc_7 nc fb cap_cmim w=59.3u l=59.3u
XCc_8 nc fb cap_cmim w=59.3u l=59.3u
XCc_9 nc fb cap_cmim w=59.3u l=59.3u
.ends hyddcc_rofb_net
