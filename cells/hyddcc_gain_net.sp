.subckt hyddcc_gain_net xm zm xr vcmref vss
* R1 = 1 kOhm, 4 nV/rtHz of noise
XR1 xm vcmref vss rppd w=2u l=7.47u b=0
* R2 = 17.0 kOhm: alpha R2/R1 = 16.67 for a gain of 100 with the output stage's 6, plus 1.5 %
* for the loss to r_x, r_oz and the output stage (16.7 kOhm gave 39.78 to 39.92 dB at typical).
* The Z pole R2 Cz (Cz <= 0.6 pF) stays above 15 MHz.
XR2 zm vcmref vss rppd w=2u l=131.3u b=0
* R1r = R1, the same unit
XR1r xr vcmref vss rppd w=2u l=7.47u b=0
.ends hyddcc_gain_net
