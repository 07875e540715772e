# hyddcc: the project's review table

One line per finding of the plan's design review (F1 to F11, the design review of the plan) and
per case of the second review of the plan (issue "Cases from a second review of the plan"),
each with the bench or run that answers it, its figure at typical and its status. Figures come
from the sign-off run named in the README's table of results unless a line names another run;
"block bench" lines come from that block's own bench at the corner named.

| finding | answered by | figure at typical | status |
|---|---|---|---|
| F1 test-mode gap against CMRR | `mismatch` (e_main, e_red per seed at 10 kHz and 1 MHz), `loop_rofb` (t_10khz, t_1mhz), `testmode_ac` (cmrr_gap_db) | gap -21.9 to +10.4 dB on the 17 of 20 seeds that converged (3 did not); shared e about -96 to -91 dB against a random part of about -89 dB at 1 sigma per DDCC (ddcc_block, 20 seeds) | open: gap row unmet, attempt 1 of 3 recorded in NOTES.md (entry 21); in signoff/pending |
| F2 offset with the X-to-Z copy error | `mismatch` (offset_mv, diz_main_na, diz_red_na per seed) | worst offset 3.56 mV over 20 seeds and both vcm; copy error alone 0.31 mV sigma (ddcc_block) | met at typical |
| F3 ROFB margin probed at the wrong net | `loop_rofb`: Tian probe at the y3 net (pm_deg), second probe at ns (pm_local_deg, ROFB loop opened by mode 1; NOTES.md entry 18) | pm_deg 97.3 deg at 3.96 MHz; pm_local_deg 108.9 deg | met at typical; fast_cold vcm 2.0 did not converge (pending) |
| F4 VMID lags at 1 MHz | `cmrr` (k_mid_1mhz, one_minus_k_pct) | \|1 - k\| 4.1 to 4.4 %; slow_cold 3.5 to 3.8 % (ddcc_core block bench) | met |
| F5 section-1 equations (r_oz in T, alpha, gain centring) | `alpha` (alpha, alpha_r1_vd at both vcm; split from `ac`, NOTES.md entry 23), `loop_rofb` (t_10khz) | alpha (Iz/Ix) 1.000; alpha_r1_vd 0.987 and 1.003 (`alpha` bench); T(10 kHz) 34.7; gain 39.94 to 40.08 dB with R2 centred on the measured loss (NOTES.md entry 19) | gain met at typical; alpha_r1_vd over the budget's 1.0 at vcm 2.0 (pending) |
| F6 power-up in a random test mode | `powerup` (switch_errors), `tm_pwr_novddl`, `tm_pwr_late`, `tm_pwr_rsthigh` (codes 0 to 3), `tm_lvlshift` (out_absent_max_v) | 0 wrong drives in each; shifter output under 36 mV with vddl absent | met at typical |
| F7 mode 1 passes with the loop closed | `testmode` (switch_errors, overlap_ns in every window), `testmode_ac` sets the mode at the level-shifter inputs | 0 wrong drives, 0 ns overlap, break-before-make gap 0.4 ns | met at typical |
| F8 test-pin load inside the ROFB loop | `loop_rofb` at tmode = 3 with 100 pF on TP (row pm_rofb_mode3) | 95.3 deg | met at typical |
| F9 sources ahead of the supply | `powerup`, `testmode` and the tm_ transients: VCMREF, IREF, inputs and RST_N ramp with VDD | the decks' sources (by reading each deck) | done |
| F10 noise budget and poly-resistor noise | `noise` (vn_100khz_nv, rppd_noise_ratio) | 21.3 nV/rtHz; rppd noise 1.048 x sqrt(4kTR) | met at typical (stretch row) |
| F11 test-mode transient run time | `testmode` with the mode-0 gain at 100 kHz | about 1.5 minutes at typical (signoff sim, 8-core machine) | met |
| second review, case 1: power-up with RST_N high | hyddcc_por ANDed with RST_N in the controller; `tm_pwr_rsthigh` with the mode flops started from each code (row powerup_rstn_high); RTL bench checks por_n | 0 wrong drives for codes 0 to 3; without the POR 2, 2, 1 wrong drives for codes 1, 2, 3 (tm_pwr_rsthigh with use_por = 0, typical) | fixed |
| second review, case 2: ROFB hardly cancels at 1 MHz | Ccomp sized for a crossover above 3 MHz (row rofb_crossover); `loop_rofb` t_1mhz; `cmrr` | crossover 3.96 MHz, \|T(1 MHz)\| 2.96, CMRR at 1 MHz 100.4 to 106.3 dB | fixed for the 1 MHz row; the gap window it bears on stays open with F1 |

Both cases of the second review held for the plan: case 1 because nothing but RST_N cleared the
mode register, case 2 because the plan's crossover of 0.3 to 1 MHz left |1 + T| at about 1.4 at
1 MHz. The crossover of this loop is alpha/(2 pi R1r Ccomp), set by R1r and Ccomp alone.
