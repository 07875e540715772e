tm_lvlshift: hyddcc_lvlshift levels, delays, static current, vddl absent
* VDD and vddl ramp together over 10 us; in (a vddl-level source) pulses high from 20 to 30 us.
* xa: normal use. xb: vddl absent, its in driven to vddl's nominal level anyway (out must stay low).
.param tr=10u
vdd vdd 0 pwl(0 0 {tr} {vdd})
vddl vddl 0 pwl(0 0 {tr} {vddl})
* in of xa, a vddl-level pulse: 1 ns edges
vin in 0 pwl(0 0 20u 0 20.001u {vddl} 30u {vddl} 30.001u 0)
* supply of xa alone, for its static current
vma vdda vdd 0
xa in outa vddl vdda 0 hyddcc_lvlshift
* xb: vddl absent (0 V), in forced to vddl nominal: a controller output left floating high
vl0 vddl0 0 0
vinb inb 0 pwl(0 0 {tr} {vddl})
xb inb outb vddl0 vdd 0 hyddcc_lvlshift
* load: one swdrv input (hv inverter gate) is ~5 fF; 20 fF with wiring
ca outa 0 20f
cb outb 0 20f
.options method=gear reltol=1e-4
.tran 5n 40u
.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
let vlh = v(vddl)[length(v(vddl))-1]/2
meas tran m_out_low_v find v(outa) at=18u
meas tran m_out_high_v find v(outa) at=28u
meas tran m_i_in_low_ua avg i(vma) from=17u to=19u
meas tran m_i_in_high_ua avg i(vma) from=27u to=29u
meas tran m_t_rise_ns trig v(in) val=$&vlh rise=1 targ v(outa) val=$&vh rise=1
meas tran m_t_fall_ns trig v(in) val=$&vlh fall=1 targ v(outa) val=$&vh fall=1
meas tran m_out_absent_max_v max v(outb) from=0 to=40u
meas tran m_out_ramp_max_v max v(outa) from=0 to=19u
let i_in_low_ua = -m_i_in_low_ua*1e6
let i_in_high_ua = -m_i_in_high_ua*1e6
let t_rise_ns = m_t_rise_ns*1e9
let t_fall_ns = m_t_fall_ns*1e9
echo "out_low_v = $&m_out_low_v"
echo "out_high_v = $&m_out_high_v"
echo "i_in_low_ua = $&i_in_low_ua"
echo "i_in_high_ua = $&i_in_high_ua"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "out_absent_max_v = $&m_out_absent_max_v"
echo "out_ramp_max_v = $&m_out_ramp_max_v"
.endc
.end
