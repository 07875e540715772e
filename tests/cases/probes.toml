# Tian probe cases: an amplifier of gain a (complex, per pole) with input impedance zi and a
# driver of output impedance zo; the true loaded loop gain is a zi/(zi + zo). Written by hand.
# Impedances: r in Ohm, c in F (r parallel c); a = a0/(1 + s/wa).

[[probe]]
name = "resistive_loading"
a0 = 100.0
fa_hz = 1e5
zi_r = 10e3
zi_c = 0.0
zo_r = 1e3
zo_c = 0.0

[[probe]]
name = "capacitive_input"
a0 = 30.0
fa_hz = 3e5
zi_r = 1e6
zi_c = 3e-12
zo_r = 200.0
zo_c = 0.0

[[probe]]
name = "heavy_loading"
a0 = 1000.0
fa_hz = 1e3
zi_r = 1e3
zi_c = 1e-12
zo_r = 5e3
zo_c = 0.0

# CMRR and input-referred arithmetic, answers in closed form.
[[cmrr]]
name = "eighty_db"
a_diff = 100.0
a_cm = 0.01
cmrr_db = 80.0

[[cmrr]]
name = "complex_gains"
a_diff_re = 0.0
a_diff_im = 100.0
a_cm_re = 3e-4
a_cm_im = -4e-4
cmrr_db = 106.02059991327963

[[offset]]
name = "two_mv"
v_out = 1.85
v_ref = 1.65
gain = 100.0
offset_mv = 2.0
