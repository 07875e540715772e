test deck
.include cells.spice
XC inp inn mid inp inn y3 xm zm xr zr ibm ibr vdd 0 hyddcc_core
.end
