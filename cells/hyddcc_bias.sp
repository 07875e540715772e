* hyddcc_bias: bias mirror. IREF (10 uA pushed into iref by the bench) is copied 1:1 by a
* cascoded NMOS mirror into a low-voltage-cascode PMOS reference; four PMOS cascode copies
* source 10 uA out of ib0..ib3 into the blocks' NMOS diodes (0.6 to 1.1 V). Each copy is its own
* instance (own mismatch draw). Both cascodes hold every mirror device at its reference's Vds,
* so the copies track over corners and supply, and raise the output resistance.
* Own current: the PMOS reference leg and the cascode-bias leg, 20 uA (budget 50 uA).
* Power-down (pd high, pdb low): both copies of IREF stop, the PMOS gates go to VDD and the outputs
* to vss. IREF's own diode stays on, so the reference's load does not change.
.subckt hyddcc_bias iref ib0 ib1 ib2 ib3 pd pdb vdd vss
* NMOS input mirror, W/L = 4, W L = 144 um2: sigma(Vt) 0.6 mV each, gm/Id ~8 -> ~0.5 % per
* device; L = 6u for low channel-length modulation
XMN1  n1   n1   vss vss sg13_hv_nmos w=24u l=6u ng=2
XMN1C iref iref n1  vss sg13_hv_nmos w=24u l=2u ng=2
* copy to the PMOS reference leg; the cascode's gate at iref puts n2 at n1 (matched Vds)
XMN2  n2   gn   vss vss sg13_hv_nmos w=24u l=6u ng=2
XMN2C pc   iref n2  vss sg13_hv_nmos w=24u l=2u ng=2
* copy to the PMOS cascode-bias leg
XMN3  n3   gn   vss vss sg13_hv_nmos w=24u l=6u ng=2
XMN3C vcp  iref n3  vss sg13_hv_nmos w=24u l=2u ng=2
* cascode bias: W/L = 1.5 PMOS diode, Vsg about 1.4 V. XMP1's Vsg is split between the mirror
* device and its cascode, and this width leaves each at least 0.2 V above saturation at every
* corner (least: XMP2 at slow_hot, 208 mV). W/L = 1 left XMP2 only 12 mV there.
XMPB  vcp  vcp  vdd vdd sg13_hv_pmos w=9u  l=6u ng=1
* PMOS reference: mirror device W/L = 4, W L = 64 um2 (sigma(Vt) 0.56 mV, gm/Id ~8 ->
* ~0.45 % per device), gate taken at the cascode's drain (low-voltage cascode)
XMP1  pa   pc   vdd vdd sg13_hv_pmos w=16u l=4u ng=2
* cascodes: wide (W/L = 24) for a small Vsg; bulk tied to source (own n-well) so that every
* cascode has the same Vsg without body effect
XMP2  pc   vcp  pa  pa  sg13_hv_pmos w=48u l=2u ng=4
* output copies: mirror device as XMP1, cascode as XMP2; compliance up to about VDD - 0.9 V
XMP30 qa0  pc   vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMP40 ib0  vcp  qa0 qa0 sg13_hv_pmos w=48u l=2u ng=4
XMP31 qa1  pc   vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMP41 ib1  vcp  qa1 qa1 sg13_hv_pmos w=48u l=2u ng=4
XMP32 qa2  pc   vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMP42 ib2  vcp  qa2 qa2 sg13_hv_pmos w=48u l=2u ng=4
XMP33 qa3  pc   vdd vdd sg13_hv_pmos w=16u l=4u ng=2
XMP43 ib3  vcp  qa3 qa3 sg13_hv_pmos w=48u l=2u ng=4

* power-down
* gate switch of MN2 and MN3: no DC current, so no mirror error; about 1.6 kOhm at slow_hot
* against 1.4 pF of gates keeps its pole near 70 MHz
XMSG  gn   pdb  n1  vss sg13_hv_nmos w=2u  l=0.45u ng=1
XMGD  gn   pd   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
* PMOS mirror and cascode gates to VDD; small, since they only hold leakage
XMPC  pc   pdb  vdd vdd sg13_hv_pmos w=1u  l=0.45u ng=1
XMPV  vcp  pdb  vdd vdd sg13_hv_pmos w=1u  l=0.45u ng=1
* outputs to vss, so that each block's NMOS diode and its copies are off
XMO0  ib0  pd   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
XMO1  ib1  pd   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
XMO2  ib2  pd   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
XMO3  ib3  pd   vss vss sg13_hv_nmos w=1u  l=0.45u ng=1
.ends hyddcc_bias
