hyddcc_bias block bench: output currents, match to IREF, output resistance, own current
* Figures: ib0_ua..ib3_ua at 0.85 V, err_max_pct (worst of the four against IREF), spread_pct
* (max - min over mean), rout_mohm (ib0, 0.6 to 1.1 V), iown_ua (cell current from vdd
* less the four outputs), v_iref, v_pc, v_pa, v_vcp. IREF 10 uA from the bench; supply from {vdd}.
vdd   vdd 0 {vdd}
vsup  vdd vddc 0
iiref vddc iref 10u
* powered: pd at vss, pdb at the supply
XB    iref ib0 ib1 ib2 ib3 0 vddc vddc 0 hyddcc_bias
* outputs into voltage sources standing in for the blocks' NMOS diodes
vo0   ib0 0 0.85
vo1   ib1 0 0.85
vo2   ib2 0 0.85
vo3   ib3 0 0.85
.control
op
let i0 = i(vo0)*1e6
let i1 = i(vo1)*1e6
let i2 = i(vo2)*1e6
let i3 = i(vo3)*1e6
let imax = max(max(i0,i1),max(i2,i3))
let imin = min(min(i0,i1),min(i2,i3))
let err_max_pct = max(abs(imax-10),abs(imin-10))*10
let spread_pct = (imax-imin)/((i0+i1+i2+i3)/4)*100
let iown_ua = i(vsup)*1e6 - 10 - (i0+i1+i2+i3)
let v_iref = v(iref)
let v_pc = v(xb.pc)
let v_pa = v(xb.pa)
let v_vcp = v(xb.vcp)
echo "ib0_ua = $&i0"
echo "ib1_ua = $&i1"
echo "ib2_ua = $&i2"
echo "ib3_ua = $&i3"
echo "err_max_pct = $&err_max_pct"
echo "spread_pct = $&spread_pct"
echo "iown_ua = $&iown_ua"
echo "v_iref = $&v_iref"
echo "v_pc = $&v_pc"
echo "v_pa = $&v_pa"
echo "v_vcp = $&v_vcp"
dc vo0 0.6 1.1 0.05
meas dc ia find i(vo0) at=0.6
meas dc ib find i(vo0) at=1.1
let rout_mohm = 0.5/(abs(ia-ib)+1e-18)/1e6
let ib0_06_ua = ia*1e6
let ib0_11_ua = ib*1e6
echo "ib0_06_ua = $&ib0_06_ua"
echo "ib0_11_ua = $&ib0_11_ua"
echo "rout_mohm = $&rout_mohm"
.endc
.end
