* The cells of bench noise
* hyddcc_core, extracted by Magic
.subckt hyddcc_core inp inn mid y1m y2m y3 xm zm xr zr ibm ibr vdd vss
.ends hyddcc_core
