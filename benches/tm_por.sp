tm_por: hyddcc_por release after a 10 us vddl ramp, and with vddl 50 us after VDD
* xa: vddl ramps with VDD over 10 us. xb: vddl ramps 50 us after VDD. por_n drives the
* controller's reset gate, about 5 fF, 10 fF with wiring.
.param tr=10u
vdd vdd 0 pwl(0 0 {tr} {vdd})
vla vddla 0 pwl(0 0 {tr} {vddl})
vlb vddlb 0 pwl(0 0 50u 0 {50u+tr} {vddl})
xa vddla pora 0 hyddcc_por
xb vddlb porb 0 hyddcc_por
ca pora 0 10f
cb porb 0 10f
.options method=gear
.tran 10n 120u
.control
run
let vlh = v(vddla)[length(v(vddla))-1]/2
let vl9 = 0.9*v(vddla)[length(v(vddla))-1]

* time por_n stays low after vddl is within 10 % of its final value
meas tran m_ta trig v(vddla) val=$&vl9 rise=1 targ v(pora) val=$&vlh rise=1
meas tran m_tb trig v(vddlb) val=$&vl9 rise=1 targ v(porb) val=$&vlh rise=1
meas tran m_vra find v(vddla) when v(pora)=$&vlh rise=1
meas tran m_vrb find v(vddlb) when v(porb)=$&vlh rise=1

* highest por_n until vddl reaches 80 % of its final value
let vl8 = 0.8*v(vddla)[length(v(vddla))-1]
meas tran m_tla when v(vddla)=$&vl8 rise=1
meas tran m_tlb when v(vddlb)=$&vl8 rise=1
meas tran m_pka max v(pora) from=0 to=$&m_tla
meas tran m_pkb max v(porb) from=0 to=$&m_tlb
meas tran m_iq avg i(vla) from=100u to=120u
meas tran m_hia min v(pora) from=100u to=120u
meas tran m_hib min v(porb) from=100u to=120u
let low_after_ramp_us = m_ta*1e6
let low_after_late_us = m_tb*1e6
let iq_ua = -m_iq*1e6
let vfa = v(vddla)[length(v(vddla))-1]
let high_frac_ramp = m_hia/vfa
let high_frac_late = m_hib/vfa
let low_frac_ramp = m_pka/vfa
let low_frac_late = m_pkb/vfa
echo "low_after_ramp_us = $&low_after_ramp_us"
echo "low_after_late_us = $&low_after_late_us"
echo "release_vddl_ramp_v = $&m_vra"
echo "release_vddl_late_v = $&m_vrb"
echo "iq_ua = $&iq_ua"
echo "high_frac_ramp = $&high_frac_ramp"
echo "high_frac_late = $&high_frac_late"
echo "low_frac_ramp = $&low_frac_ramp"
echo "low_frac_late = $&low_frac_late"
.endc
.end
