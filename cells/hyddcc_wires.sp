* hyddcc_wires: estimated wire capacitance of the nets between hyddcc_amp's blocks
* These are parasitic estimates, not devices: 0.1 fF per um of route length to vss, taken from
* a floorplan sketch of about 700 x 500 um (the core in the middle, the input switches on the
* left by the input pads, the ROFB amplifier and its 188 um Ccomp on the right below the output
* amplifier, the bias cell below the core, shifters and switch driver along the top edge).
* Every drawn leaf's own wiring is in its extraction, so only the routes between blocks are here.
.subckt hyddcc_wires inp inn y1m y2m mid y3 xm xr zm zr fb ns tpi fbn out vcmref iref
+ ibm ibr ib2 ib3 s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b pd pdb t1h t2h t3h t4h t5h inj vss

* input pads to S1 and the divider, 1500 um
CWinp inp vss 150f
CWinn inn vss 150f

* switch bank to the core's inputs and VMID, 1000 um
CWy1m y1m vss 100f
CWy2m y2m vss 100f
CWmid mid vss 100f

* y3 from the core to S3 and S4 beside the ROFB amplifier, 2000 um
CWy3 y3 vss 200f

* X to R1 and R1r, placed against the core, 1000 um
CWxm xm vss 100f
CWxr xr vss 100f

* main Z to R2 and across to the output amplifier's input, 2000 um
CWzm zm vss 200f

* redundant Z to Rin at the ROFB network's near side, 1500 um
CWzr zr vss 150f

* ROFB amplifier output to its drawn network and on to S3 and S5, 1500 um: the 1000 um around
* Ccomp to Rf now lies in hyddcc_rofb_net's extraction (Ccomp's bottom plate and Rf's head on fb)
CWfb fb vss 150f
CWns ns vss 100f
CWtpi tpi vss 100f

* S6 beside S5 to Rinj beside Rf, 300 um
CWinj inj vss 30f

* output amplifier, its network and the output pad, 1000 and 1500 um
CWfbn fbn vss 100f
CWout out vss 150f

* VCMREF spine from its pad to every resistor string and both amplifiers, 3000 um
CWvcmref vcmref vss 300f

* bias cell below the core to the reference pad and each block, 1000 to 3000 um
CWiref iref vss 100f
CWibm ibm vss 150f
CWibr ibr vss 150f
CWib2 ib2 vss 250f
CWib3 ib3 vss 300f

* switch driver on the top edge down to the switches, 2000 um
CWs1 s1 vss 200f
CWs1b s1b vss 200f
CWs2 s2 vss 200f
CWs2b s2b vss 200f
CWs3 s3 vss 200f
CWs3b s3b vss 200f
CWs4 s4 vss 200f
CWs4b s4b vss 200f
CWs5 s5 vss 200f
CWs5b s5b vss 200f
CWs6 s6 vss 200f
CWs6b s6b vss 200f

* power-down drive along the top edge and down to every block, 3000 um
CWpd pd vss 300f
CWpdb pdb vss 300f

* level shifters to the driver beside them, 1000 um
CWt1h t1h vss 100f
CWt2h t2h vss 100f
CWt3h t3h vss 100f
CWt4h t4h vss 100f
CWt5h t5h vss 100f
.ends hyddcc_wires
