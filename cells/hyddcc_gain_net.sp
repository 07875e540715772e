.subckt hyddcc_gain_net xm zm xr vcmref vss
* unit: one rppd, w=2u l=7.47u, 1 kOhm with its heads (4 nV/rtHz)
* R1 and R1r are one unit each
XR1 xm vcmref vss rppd w=2u l=7.47u b=0
XR1r xr vcmref vss rppd w=2u l=7.47u b=0
* R2 = 17 units: alpha R2/R1 = 17 for a gain of 100 with the output stage's 6, plus 2 % for the
* loss to r_x, r_oz and the output stage. The Z pole R2 Cz (Cz <= 0.6 pF) stays above 15 MHz.
XR2_1 zm n1 vss rppd w=2u l=7.47u b=0
XR2_2 n1 n2 vss rppd w=2u l=7.47u b=0
XR2_3 n2 n3 vss rppd w=2u l=7.47u b=0
XR2_4 n3 n4 vss rppd w=2u l=7.47u b=0
XR2_5 n4 n5 vss rppd w=2u l=7.47u b=0
XR2_6 n5 n6 vss rppd w=2u l=7.47u b=0
XR2_7 n6 n7 vss rppd w=2u l=7.47u b=0
XR2_8 n7 n8 vss rppd w=2u l=7.47u b=0
XR2_9 n8 n9 vss rppd w=2u l=7.47u b=0
XR2_10 n9 n10 vss rppd w=2u l=7.47u b=0
XR2_11 n10 n11 vss rppd w=2u l=7.47u b=0
XR2_12 n11 n12 vss rppd w=2u l=7.47u b=0
XR2_13 n12 n13 vss rppd w=2u l=7.47u b=0
XR2_14 n13 n14 vss rppd w=2u l=7.47u b=0
XR2_15 n14 n15 vss rppd w=2u l=7.47u b=0
XR2_16 n15 n16 vss rppd w=2u l=7.47u b=0
XR2_17 n16 vcmref vss rppd w=2u l=7.47u b=0
.ends hyddcc_gain_net
