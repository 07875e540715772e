tm_por: hyddcc_por release level and delay, 10 us vddl ramp and vddl 50 us after VDD
* xa: vddl ramps with VDD over 10 us. xb: vddl ramps 50 us after VDD (10 us ramp).
* The load on por_n is the controller's reset AND gate (~5 fF), 10 fF with wiring.
.param tr=10u
vdd vdd 0 pwl(0 0 {tr} {vdd})
vla vddla 0 pwl(0 0 {tr} {vddl})
vlb vddlb 0 pwl(0 0 50u 0 {50u+tr} {vddl})
* supply of xa alone, for its quiescent current
xa vddla pora 0 hyddcc_por
xb vddlb porb 0 hyddcc_por
ca pora 0 10f
cb porb 0 10f
.options method=gear reltol=1e-4
.tran 10n 120u
.control
run
let vlh = v(vddla)[length(v(vddla))-1]/2
meas tran m_ta trig v(vddla) val=0.8 rise=1 targ v(pora) val=$&vlh rise=1
meas tran m_tb trig v(vddlb) val=0.8 rise=1 targ v(porb) val=$&vlh rise=1
meas tran m_tra when v(pora)=$&vlh rise=1
meas tran m_trb when v(porb)=$&vlh rise=1
meas tran m_vra find v(vddla) when v(pora)=$&vlh rise=1
meas tran m_vrb find v(vddlb) when v(porb)=$&vlh rise=1
* highest por_n before vddl reaches 0.8 V (must stay low)
meas tran m_tla when v(vddla)=0.8 rise=1
meas tran m_tlb when v(vddlb)=0.8 rise=1
meas tran m_pka max v(pora) from=0 to=$&m_tla
meas tran m_pkb max v(porb) from=0 to=$&m_tlb
meas tran m_iq avg i(vla) from=40u to=50u
meas tran m_hia find v(pora) at=110u
meas tran m_hib find v(porb) at=110u
* detector trip: vddl when det (inside xa) falls through half of vddl (it tracks vddl before)
meas tran m_vdet find v(vddla) when v(xa.det)=v(vddla)*0.5 fall=1
let delay_ramp_us = m_ta*1e6
let delay_late_us = m_tb*1e6
let iq_ua = -m_iq*1e6
echo "detect_vddl_v = $&m_vdet"
echo "release_vddl_ramp_v = $&m_vra"
echo "release_vddl_late_v = $&m_vrb"
echo "delay_ramp_us = $&delay_ramp_us"
echo "delay_late_us = $&delay_late_us"
echo "por_n_max_below_0v8_ramp = $&m_pka"
echo "por_n_max_below_0v8_late = $&m_pkb"
echo "por_n_final_ramp_v = $&m_hia"
echo "por_n_final_late_v = $&m_hib"
echo "iq_ua = $&iq_ua"
.endc
.end
