noise deck
.include cells.spice
Xdut inp inn mid y1m y2m y3 xm zm
+ xr zr ibm ibr vdd 0 hyddcc_core
.end
