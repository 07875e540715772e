loop deck
.include cells.spice
.subckt hyddcc_ddcc y1 y2 y3 x z ib vdd vss
.ends hyddcc_ddcc
XD y1 y2 y3 x z ib vdd 0 hyddcc_ddcc
* hyddcc_core is not placed here
.end
