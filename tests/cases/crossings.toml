# Loops given as straight lines on a log-frequency axis between nodes (magnitude in dB, phase
# in degrees), so that every crossing lies at a known point. Nodes at 1, 10, 100 kHz, 1 and
# 10 MHz; with node magnitudes +20 -20 +20 -20 dB, |T| = 1 at 3.16, 31.6 and 316 kHz, where the
# phase is the mean of the two nodes beside it. Written by hand.

[[phase_margin]]
name = "worst_first"
mag_db = [20.0, -20.0, 20.0, -20.0, -40.0]
phase_deg = [-10.0, -290.0, 50.0, -270.0, -300.0]
pm_deg = 30.0
fc_hz = 3162.2776601683795

[[phase_margin]]
name = "worst_last"
mag_db = [20.0, -20.0, 20.0, -20.0, -40.0]
phase_deg = [-10.0, -190.0, -50.0, -230.0, -300.0]
pm_deg = 40.0
fc_hz = 316227.7660168379

# The phase passes -180 deg at the same three points; the gain margin is minus the mean of the
# two node magnitudes beside each.
[[gain_margin]]
name = "worst_first"
mag_db = [0.0, -8.0, -8.0, -16.0, -20.0]
phase_deg = [-10.0, -350.0, -10.0, -350.0, -350.0]
gm_db = 4.0
f_hz = 3162.2776601683795

[[gain_margin]]
name = "worst_last"
mag_db = [0.0, -24.0, 8.0, -16.0, -20.0]
phase_deg = [-10.0, -350.0, -10.0, -350.0, -350.0]
gm_db = 4.0
f_hz = 316227.7660168379

# Peak of |1/(1 + T)| for T = t0/(1 + s/w0)^2: with v = (w/w0)^2 the square of the peak is
# (1 + v)^2/((1 + t0 - v)^2 + 4 v), largest at v = 6 for t0 = 3, so 10 log10(49/28) dB.
[[peaking]]
name = "double_pole_t0_3"
t0 = 3.0
f0_hz = 1e5
peaking_db = 2.4303804868629446

# T = t0 exp(-j w tau) with tau = 0.5 us reaches -t0 at 1 MHz: peak 1/(1 - t0).
[[peaking]]
name = "delay_half"
t0 = 0.5
tau_s = 0.5e-6
peaking_db = 6.020599913279624
