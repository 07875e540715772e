tm_lvlshift_pd: hyddcc_lvlshift_pd levels, delays, static current, vddl absent and vddl lost
* VDD and vddl ramp together over 10 us. xa: in high from 20 to 40 us. xb: vddl absent, in held
* at vddl's nominal level. xc: in high from 20 us on, and vddl lost over 45 to 46 us.
.param tr=10u
vdd vdd 0 pwl(0 0 {tr} {vdd})
vddl vddl 0 pwl(0 0 {tr} {vddl})

* xa, normal use, with its own supply meters; inputs through 1 kOhm
vin ins 0 pwl(0 0 20u 0 20.001u {vddl} 40u {vddl} 40.001u 0)
rin ins in 1k
vma vdda vdd 0
vmla vddla vddl 0
xa in outa vddla vdda 0 hyddcc_lvlshift_pd

* xb, vddl absent and in forced high, as a controller output left floating
vl0 vddl0 0 0
vinb inbs 0 pwl(0 0 {tr} {vddl})
rinb inbs inb 1k
xb inb outb vddl0 vdd 0 hyddcc_lvlshift_pd

* xc, power-down entered, then vddl lost while in stays high
vlc vddlc 0 pwl(0 0 {tr} {vddl} 45u {vddl} 46u 0)
vinc incs 0 pwl(0 0 20u 0 20.001u {vddl})
rinc incs inc 1k
xc inc outc vddlc vdd 0 hyddcc_lvlshift_pd

* load: one switch-driver input and wiring
ca outa 0 20f
cb outb 0 20f
cc outc 0 20f

.options method=gear reltol=1e-4
.tran 5n 60u
.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
let vlh = v(vddl)[length(v(vddl))-1]/2
meas tran m_out_low_v find v(outa) at=18u
meas tran m_out_high_v find v(outa) at=38u
meas tran m_vdd find v(vdd) at=38u
meas tran m_i_low avg i(vma) from=14u to=19u
meas tran m_i_high avg i(vma) from=34u to=39u
meas tran m_il_low avg i(vmla) from=14u to=19u
meas tran m_il_high avg i(vmla) from=34u to=39u
meas tran m_t_rise trig v(ins) val=$&vlh rise=1 targ v(outa) val=$&vh rise=1
meas tran m_t_fall trig v(ins) val=$&vlh fall=1 targ v(outa) val=$&vh fall=1
meas tran m_out_absent_max_v max v(outb) from=0 to=60u
meas tran m_out_ramp_max_v max v(outa) from=0 to=19u
meas tran m_outc_pd_v find v(outc) at=44u
meas tran m_t_lost trig v(vddlc) val=$&vlh fall=1 targ v(outc) val=$&vh fall=1
meas tran m_outc_lost_max_v max v(outc) from=50u to=60u
let out_high_frac = m_out_high_v/m_vdd
let i_in_low_na = -m_i_low*1e9
let i_in_high_na = -m_i_high*1e9
let i_vddl_low_na = -m_il_low*1e9
let i_vddl_high_na = -m_il_high*1e9
let t_rise_ns = m_t_rise*1e9
let t_fall_ns = m_t_fall*1e9
let t_lost_ns = m_t_lost*1e9
let outc_pd_frac = m_outc_pd_v/m_vdd
echo "out_low_v = $&m_out_low_v"
echo "out_high_frac = $&out_high_frac"
echo "i_in_low_na = $&i_in_low_na"
echo "i_in_high_na = $&i_in_high_na"
echo "i_vddl_low_na = $&i_vddl_low_na"
echo "i_vddl_high_na = $&i_vddl_high_na"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "out_absent_max_v = $&m_out_absent_max_v"
echo "out_ramp_max_v = $&m_out_ramp_max_v"
echo "outc_pd_frac = $&outc_pd_frac"
echo "t_lost_ns = $&t_lost_ns"
echo "out_lost_max_v = $&m_outc_lost_max_v"
.endc
.end
