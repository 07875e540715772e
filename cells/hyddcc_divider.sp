.subckt hyddcc_divider inp inn mid vss
* arm P: 1360 Ohm/sq x 165 sq, 213 kOhm at fast_cold (rhigh bcs, -40 C), the lowest corner;
* drawn as three 55 um segments in series
XRP inp mid vss rhigh w=1u l=165u b=0
* arm N drawn as arm P (5 % mismatch coefficient: 165 um^2 gives 0.4 %)
XRN inn mid vss rhigh w=1u l=165u b=0
* shunt 6.9 pF, 12 x VMID's load (0.55 pF: the redundant pair A gates in common mode and
* wiring), so |1 - k| at 1 MHz is about C_mid/(2 C + C_mid), 4 % with cmim -10 %; PLUS on the input side
XCP inp mid cap_cmim w=68u l=68u
XCN inn mid cap_cmim w=68u l=68u
.ends hyddcc_divider
