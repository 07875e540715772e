* hyddcc_ctrl: generated file, do not edit. Remade by `make netlist`, which runs
* flow/run_flow.sh and then python3 flow/write_spice.py WORK_HOME cells/hyddcc_ctrl.sp,
* from the flow's final netlist results/ihp-sg13g2/hyddcc_ctrl/base/6_final.v
* under WORK_HOME (rtl/hyddcc_ctrl.sv through ORFS). 34 kit sg13g2 standard cells,
* port and clock buffers included; their SPICE is the kit's sg13g2_stdcell.spice
* ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice), brought in by the deck. Cell VDD on vddl, VSS on vss.
* Fill and tap cells, which hold no devices in that file, are left out
* (left out: none in this netlist).
.subckt hyddcc_ctrl sclk sdi sle rst_n por_n sdo t1 t2 t3 t4 t5 vddl vss
Xclk_clkbuf_0_sclk clknet_0_sclk sclk vddl vss sg13g2_buf_2
Xclk_clkbuf_0_sle clknet_0_sle sle vddl vss sg13g2_buf_2
Xclk_clkbuf_1_0_f_sclk clknet_1_0_leaf_sclk clknet_0_sclk vddl vss sg13g2_buf_2
Xclk_clkbuf_1_0_f_sle clknet_1_0_leaf_sle clknet_0_sle vddl vss sg13g2_buf_2
Xclk_clkbuf_1_1_f_sclk clknet_1_1_leaf_sclk clknet_0_sclk vddl vss sg13g2_buf_2
Xclk_clkbuf_1_1_f_sle clknet_1_1_leaf_sle clknet_0_sle vddl vss sg13g2_buf_2
Xff_mode_q_0 mode_q_0 clknet_1_0_leaf_sle shift_q_0 arst_n vddl vss sg13g2_dfrbpq_1
Xff_mode_q_1 mode_q_1 clknet_1_0_leaf_sle shift_q_1 arst_n vddl vss sg13g2_dfrbpq_1
Xff_mode_q_2 mode_q_2 clknet_1_1_leaf_sle shift_q_2 arst_n vddl vss sg13g2_dfrbpq_1
Xff_mode_q_3 mode_q_3 clknet_1_1_leaf_sle shift_q_3 arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_0 shift_q_0 clknet_1_0_leaf_sclk sdi_buf arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_1 shift_q_1 clknet_1_0_leaf_sclk shift_q_0_dly arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_2 shift_q_2 clknet_1_1_leaf_sclk shift_q_1_dly arst_n vddl vss sg13g2_dfrbpq_1
Xff_shift_q_3 shift_q_3 clknet_1_1_leaf_sclk shift_q_2_dly arst_n vddl vss sg13g2_dfrbpq_1
Xg_arst_n arst_n rst_n_buf por_n_buf vddl vss sg13g2_and2_1
Xg_n0 n0 mode_q_1 mode_q_0 vddl vss sg13g2_nand2b_1
Xg_n1 n1 mode_q_2 mode_q_3 vddl vss sg13g2_nand2_2
Xg_t1_core t1_core n0 n1 vddl vss sg13g2_nor2b_1
Xg_t2_core t2_core mode_q_0 mode_q_1 vddl vss sg13g2_nor2b_1
Xg_t3_core t3_core mode_q_0 mode_q_1 vddl vss sg13g2_and2_1
Xg_t4_core t4_core mode_q_0 mode_q_1 n1 vddl vss sg13g2_nor3_1
Xg_t5_core t5_core n1 n0 vddl vss sg13g2_nor2_1
Xhold_shift_q_0 shift_q_0_dly shift_q_0 vddl vss sg13g2_dlygate4sd3_1
Xhold_shift_q_1 shift_q_1_dly shift_q_1 vddl vss sg13g2_dlygate4sd3_1
Xhold_shift_q_2 shift_q_2_dly shift_q_2 vddl vss sg13g2_dlygate4sd3_1
Xin_por_n por_n_buf por_n vddl vss sg13g2_buf_1
Xin_rst_n rst_n_buf rst_n vddl vss sg13g2_buf_1
Xin_sdi sdi_buf sdi vddl vss sg13g2_buf_1
Xout_sdo sdo shift_q_3 vddl vss sg13g2_buf_1
Xout_t1 t1 t1_core vddl vss sg13g2_buf_1
Xout_t2 t2 t2_core vddl vss sg13g2_buf_1
Xout_t3 t3 t3_core vddl vss sg13g2_buf_1
Xout_t4 t4 t4_core vddl vss sg13g2_buf_1
Xout_t5 t5 t5_core vddl vss sg13g2_buf_1
.ends hyddcc_ctrl
