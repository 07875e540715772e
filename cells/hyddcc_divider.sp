* hyddcc_divider: input common-mode divider for the redundant DDCC (VMID).
* Two rhigh arms, inp-mid and inn-mid, >= 200 kOhm each at typical (no load on the
* 1 kOhm sources: -0.04 dB). Each arm is shunted by a cap_cmim about ten times VMID's
* load (the redundant DDCC's Y1, Y2 gates and wiring), so VMID follows the common
* mode at 1 MHz: |1 - k| <= 5 % at slow_cold (F4). vss is the resistors' bulk.
* Ports: inp inn mid vss
.subckt hyddcc_divider inp inn mid vss
* arm P: 1360 Ohm/sq x 150 sq = 212 kOhm (typical), +15 % at -40 C and wcs
XRP inp mid vss rhigh w=1u l=150u b=0
* arm N: drawn as arm P (5 % mismatch coefficient; 150 um^2 gives 0.4 %)
XRN inn mid vss rhigh w=1u l=150u b=0
* arm P shunt: 6.9 pF, 12 x C_mid (0.55 pF: the redundant pair A gates, driven in common
* mode, plus wiring): |1 - k| -> C_mid/(2 C + C_mid) = 4 % with cmim -10 %; PLUS on the input side
XCP inp mid cap_cmim w=68u l=68u
* arm N shunt: drawn as arm P
XCN inn mid cap_cmim w=68u l=68u
.ends hyddcc_divider
