* hyddcc_por: vddl power-on reset for the test-mode controller (design review F6).
* por_n is low from vddl = 0, stays low until vddl has passed the detector threshold (an hv NMOS
* Vth against a weak PMOS) and a delay after it (a weak PMOS charging a Cmim), then goes high.
* benches/tm_por.sp, 10 us ramp: detector trips at vddl 0.54 (slow_hot) to 0.78 V (slow_cold);
* por_n rises 1.0 to 2.3 us after vddl passes 0.8 V, at vddl 0.93 to 1.05 V; quiescent 0.19 to
* 0.60 uA (the detector's load PMOS; limit 2 uA).
* Devices: hv NMOS for the detector (its Vth ~0.6 to 0.7 V sets the level), lv MOS elsewhere
* (1.2 V domain; hv gates would have too little overdrive at 1.08 V).
.subckt hyddcc_por vddl por_n vss
* --- level detector: det follows vddl until vddl > Vth(hv NMOS) + margin, then falls
* weak load, lv PMOS gate at vss: ~0.1 uA at 1.2 V (the quiescent current)
XMP1 det vss vddl vddl sg13_lv_pmos w=0.3u l=30u ng=1
* detector, hv NMOS with gate at vddl: W/L 1/4 so it needs some overdrive to beat the load;
* the delay after it, not this trip, keeps por_n low past 0.8 V at the hot corner
XMN1 det vddl vss vss sg13_hv_nmos w=1u l=4u ng=1
* det to vddl, 50 fF: det rises with vddl while both devices are still off
XC1 vddl det cap_cmim w=6u l=6u
* --- delay: once det is low, a weak PMOS charges dly; while det is high dly is held at 0
XMP2 dly det vddl vddl sg13_lv_pmos w=0.3u l=30u ng=1
XMN2 dly det vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* delay capacitor, 0.54 pF (19 um square): ~0.1 uA gives ~3 us to the inverter trip
XC2 dly vss cap_cmim w=19u l=19u
* --- output: two inverters; n3 starts high (follows vddl), so por_n starts low
XMP3 n3 dly vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 n3 dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* n3 to vddl, 24 fF: n3 tracks vddl during the ramp, before XMP3 conducts
XC3 vddl n3 cap_cmim w=4u l=4u
* hysteresis: once n3 is low, this PMOS latches dly at vddl (deterministic: set by n3 alone)
XMP4 dly n3 vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP5 por_n n3 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMN5 por_n n3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends hyddcc_por
