* hyddcc_ctrl: GENERATED FILE, do not edit.
* Made by `make netlist` (yosys -s flow/synth.ys; python3 flow/write_spice.py
* build/rtl/hyddcc_ctrl.json cells/hyddcc_ctrl.sp) from rtl/hyddcc_ctrl.sv, flow/synth.ys, flow/write_spice.py.
* Kit sg13g2 standard cells, mapped at typical 1.2 V 25 C; their SPICE is
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, brought in by the deck, not here.
* 16 cells. Supplies: cell VDD -> vddl, VSS -> vss.
.subckt hyddcc_ctrl sclk sdi sle rst_n por_n sdo t1 t2 t3 t4 t5 vddl vss
Xff_mode_q_0 mode_q_0 sle shift_q_0 arst_n vddl vss sg13g2_dfrbpq_1
Xff_mode_q_1 mode_q_1 sle shift_q_1 arst_n vddl vss sg13g2_dfrbpq_1
Xff_mode_q_2 mode_q_2 sle shift_q_2 arst_n vddl vss sg13g2_dfrbpq_1
Xff_mode_q_3 mode_q_3 sle sdo arst_n vddl vss sg13g2_dfrbpq_1
Xff_sdo sdo sclk shift_q_2 arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_0 shift_q_0 sclk sdi arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_1 shift_q_1 sclk shift_q_0 arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_2 shift_q_2 sclk shift_q_1 arst_n vddl vss sg13g2_dfrbpq_1
Xg_abc_193_new_n14 abc_193_new_n14 mode_q_1 mode_q_0 vddl vss sg13g2_nand2b_1
Xg_abc_193_new_n15 abc_193_new_n15 mode_q_2 mode_q_3 vddl vss sg13g2_nand2_1
Xg_arst_n arst_n rst_n por_n vddl vss sg13g2_and2_1
Xg_t1 t1 abc_193_new_n14 abc_193_new_n15 vddl vss sg13g2_nor2b_1
Xg_t2 t2 mode_q_0 mode_q_1 vddl vss sg13g2_nor2b_1
Xg_t3 t3 mode_q_1 mode_q_0 vddl vss sg13g2_and2_1
Xg_t4 t4 mode_q_1 mode_q_0 abc_193_new_n15 vddl vss sg13g2_nor3_1
Xg_t5 t5 abc_193_new_n14 abc_193_new_n15 vddl vss sg13g2_nor2_1
.ends hyddcc_ctrl
