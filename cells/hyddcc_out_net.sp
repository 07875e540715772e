.subckt hyddcc_out_net out fbn vcmref vss
* R4 = 5 R3 from five copies of R3, so the ratio tracks process, temperature and gradient.
* R3 + R4 = 60 kOhm holds the VCMREF load to 17 uA at 1 V of output swing.
* unit 10.0 kOhm, 154 um2 for about 0.12 % mismatch
XR3  fbn   vcmref vss rppd w=2u l=77.13u b=0
XR4a out   n1     vss rppd w=2u l=77.13u b=0
XR4b n1    n2     vss rppd w=2u l=77.13u b=0
XR4c n2    n3     vss rppd w=2u l=77.13u b=0
XR4d n3    n4     vss rppd w=2u l=77.13u b=0
XR4e n4    fbn    vss rppd w=2u l=77.13u b=0
.ends hyddcc_out_net
