# Analytic loops whose crossover and phase margin are known in closed form (tests/test_meas.py
# holds the closed forms). T(s) = t0 / ((1 + s/w1)(1 + s/w2)), f1 and f2 the pole frequencies.
# Written by hand for the project's measurement tests.

[[two_pole]]
name = "dominant_pole_far_second"
t0 = 1000.0
f1_hz = 1e3
f2_hz = 100e6

[[two_pole]]
name = "second_pole_near_crossover"
t0 = 30.0
f1_hz = 20e3
f2_hz = 1e6

[[two_pole]]
name = "low_margin"
t0 = 1e4
f1_hz = 100.0
f2_hz = 200e3

# A lag-lead ROFB-like loop: T(s) = t0 (1 + s/wz)/((1 + s/wp)(1 + s/w2)); checked against a
# dense brute-force solution of |T| = 1 (the closed form is a cubic in w^2, solved by numpy.roots).
[[lag_lead]]
name = "rofb_like"
t0 = 36.0
fp_hz = 50e3
fz_hz = 5e6
f2_hz = 30e6
