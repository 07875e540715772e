include = "limits.toml"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "flow"
command = "true"
no_corners = "no devices"

[[spec]]
name = "rofb_peaking"
figure = "loop_rofb.peaking_db"
max = 3
unit = "dB"
at = {vcm = [1.3, 2.0]}
about = "peak of |1/(1 + T)|"

[[spec]]
name = "op_fallbacks"
figure = "op.fallbacks"
max = 0
about = "an own row left out of the datasheet"
