* hyddcc_out_net: output-stage feedback network, gain 1 + R4/R3 = 6 about VCMREF.
* R3 = 10 kOhm (fbn to vcmref), R4 = 50 kOhm (out to fbn) as five series copies of R3's unit,
* so R4/R3 tracks in process, temperature and (to first order) gradient. rppd, bulk at vss.
* R3 + R4 = 60 kOhm keeps the VCMREF load at 16.7 uA for a 1 V output swing (18.7 uA at bcs).
.subckt hyddcc_out_net out fbn vcmref vss
* unit: rppd w=2u (1.5 %/sqrt(W L) mismatch -> ~0.12 % per unit at 154 um2), l set for 10.0 kOhm
XR3  fbn   vcmref vss rppd w=2u l=77.13u b=0
XR4a out   n1     vss rppd w=2u l=77.13u b=0
XR4b n1    n2     vss rppd w=2u l=77.13u b=0
XR4c n2    n3     vss rppd w=2u l=77.13u b=0
XR4d n3    n4     vss rppd w=2u l=77.13u b=0
XR4e n4    fbn    vss rppd w=2u l=77.13u b=0
.ends hyddcc_out_net
