tm_tgate: hyddcc_tgate on-resistance over the signal range, and off leakage
* a swept 1.0 to 2.3 V with b held 10 mV above it; Ron = 10 mV / I. The limit holds over the
* input common mode, 1.3 to 2.0 V. A second, off instance (en low) gives the leakage.
vdd vdd 0 {vdd}
vs a 0 1.3
vab b a 0.01
xon a b vdd 0 vdd 0 hyddcc_tgate
vbo bo 0 1.65
xoff a bo 0 vdd vdd 0 hyddcc_tgate
.control
dc vs 1.0 2.3 0.01
let ron = 0.01/abs(i(vab))
let ileak = abs(i(vbo))
meas dc m_ronmax max ron from=1.3 to=2.0
meas dc m_ron13 find ron at=1.3
meas dc m_ron165 find ron at=1.65
meas dc m_ron20 find ron at=2.0
meas dc m_leak max ileak from=1.3 to=2.0
let leak_na = m_leak*1e9
echo "ron_max_ohm = $&m_ronmax"
echo "ron_1v3_ohm = $&m_ron13"
echo "ron_1v65_ohm = $&m_ron165"
echo "ron_2v0_ohm = $&m_ron20"
echo "off_leak_na = $&leak_na"
.endc
.end
