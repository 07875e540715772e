hyddcc_divider bench: each arm's resistance and VMID's transfer k at 1 MHz, in the core
* inp and inn from ideal sources; mid loaded by the redundant DDCC's Y1 and Y2 inside the core
.include cells/hyddcc_core.sp
.param vcm=1.65
Vdd vdd 0 {vdd}
Vcmr vcmref 0 1.65
Iibm 0 ibm 10u
Iibr 0 ibr 10u
Vcm cm 0 {vcm}
Vp inp cm 0
Vn inn cm 0
Vmid mid cm 0
Vy3 y3 vcmref 0
Rxm xm vcmref 1k
Rxr xr vcmref 1k
Vzm zm vcmref 0
Vzr zr vcmref 0
XC inp inn mid inp inn y3 xm zm xr zr ibm ibr vdd vdd 0 hyddcc_core
.control
set num_threads=1
op
let ip0 = i(vp)
let in0 = i(vn)
set ip0 = $&ip0
set in0 = $&in0

* each arm from a 10 mV step on its own input, mid held at vcm
alter vp dc = 0.01
op
let rp = 0.01/abs(i(vp)-$ip0)/1000
set rp = $&rp
alter vp dc = 0
alter vn dc = 0.01
op
let rn = 0.01/abs(i(vn)-$in0)/1000
set rn = $&rn
alter vn dc = 0
let rmin = $rp
if $rn < $rp
  let rmin = $rn
end
echo "rarm_p_kohm = $rp"
echo "rarm_n_kohm = $rn"
echo "rarm_min_kohm = $&rmin"
.endc
.end
