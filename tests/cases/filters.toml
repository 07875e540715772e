# Low-pass responses with a known -3 dB frequency, for f_3db. Written by hand.

[[first_order]]
name = "rc_1mhz"
dc_gain = 100.0
fc_hz = 1e6

[[first_order]]
name = "rc_7mhz_gain_6"
dc_gain = 6.0
fc_hz = 7.3e6

# Second order with quality factor q at natural frequency f0: -3 dB at
# f0 * sqrt(1 - 1/(2q^2) + sqrt((1 - 1/(2q^2))^2 + 1)).
[[second_order]]
name = "butterworth_5mhz"
dc_gain = 100.0
f0_hz = 5e6
q = 0.7071067811865476

[[second_order]]
name = "peaking_q2"
dc_gain = 1.0
f0_hz = 2e6
q = 2.0
