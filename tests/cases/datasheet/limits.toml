kind = "models"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 38.5
max = 41.5
unit = "dB"
at = {vcm = [1.3, 2.0]}
about = "differential gain at 10 kHz"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 3
unit = "MHz"
at = {vcm = [1.3, 2.0]}
about = "-3 dB bandwidth"

[[spec]]
name = "offset"
figure = "mismatch.offset_mv"
max = 5
unit = "mV"
samples = 3
corners = ["typical"]
at = {vcm = [1.3]}
about = "offset magnitude, worst seed"

[[spec]]
name = "noise"
figure = "noise.vn_100khz_nv"
max = 25
unit = "nV/rtHz"
stretch = true
corners = ["typical"]
about = "input noise at 100 kHz"

[[spec]]
name = "testmode_cmrr_gap"
figure = "testmode_ac.cmrr_gap_db"
min = 20
unit = "dB"
samples = 3
corners = ["typical"]
about = "CMRR drop with the ROFB loop opened"

[[spec]]
name = "model_cmrr"
figure = "model.cmrr_err_db"
max = 6
unit = "dB"
at = {vcm = [1.3, 2.0]}
about = "model against extraction at 1 MHz"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "setup slack"

[[spec]]
name = "extra_row"
figure = "extra.figure_v"
max = 1
unit = "V"
about = "a locked row that no group names and no bench ran"
