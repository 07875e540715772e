* hyddcc_por: vddl power-on reset, por_n low until a set current has charged a capacitor
* The charge current only starts once vddl is above the lv PMOS threshold, so por_n is held low
* through the vddl ramp and a few microseconds after it. vddl must rise within about 20 us.
.subckt hyddcc_por vddl por_n vss

* charge current, two long lv PMOS in series with gates at vss
XMPC1 mc vss vddl vddl sg13_lv_pmos w=0.3u l=30u ng=1
XMPC2 chg vss mc vddl sg13_lv_pmos w=0.3u l=30u ng=1
* 2 pF
XCT chg vss cap_cmim w=37u l=37u

* long first stage limits the crowbar current while chg crosses the trip point
XMP1 n1 chg vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1
XMN1 n1 chg vss vss sg13_lv_nmos w=0.3u l=2u ng=1
* 24 fF: without it the transient stalled at n1 (timestep too small) as chg crossed the trip;
* taken to vddl so that n1 rises with vddl before the devices conduct
XCN1 vddl n1 cap_cmim w=4u l=4u
XMP2 por_n n1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 por_n n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends hyddcc_por
