* ============================================================================
* column.sp    dulsar column: blocks, SAR logic and switch drivers
* ============================================================================
.subckt column VDD VSS IBIAS VZ VCLAMP VCMP VCML VFS VINJ CLK RST_N START
+ TRIM3 TRIM2 TRIM1 TRIM0 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* ----------------------------------------------------------------- analog chain
Xbias  VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh    VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Xcmp   VDD VSS VSH VDAC VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B
+      STEP_P4 STEP_P3 STEP_P2 STEP_P1 STEP_P0 STEP_N4 STEP_N3 STEP_N2 STEP_N1 STEP_N0 comparator
Xdac   VSS VZ VFS CODE3 CODE2 CODE1 CODE0 CODE3_B CODE2_B CODE1_B CODE0_B
+      TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 TRIMQ3_B TRIMQ2_B TRIMQ1_B TRIMQ0_B VDAC dac

* ----------------------------------------------------------------- wire loads
* Estimated wire loads, 100 um runs at about 0.1 fF/um on metal 2
Cw_vsh VSH  VSS 10f
Cw_dac VDAC VSS 10f

* ----------------------------------------------------------------- logic
Xlogic CLK RST_N START CMP_LOGIC TRIM3 TRIM2 TRIM1 TRIM0
+      l_sel l_rst l_clamp l_az_sh l_xfer l_hold l_az l_rel0 l_rel1 l_rel2 l_latch
+      l_code3 l_code2 l_code1 l_code0 l_trim3 l_trim2 l_trim1 l_trim0
+      l_dout3 l_dout2 l_dout1 l_dout0 l_valid
+      l_step_p4 l_step_p3 l_step_p2 l_step_p1 l_step_p0
+      l_step_n4 l_step_n3 l_step_n2 l_step_n1 l_step_n0 sar_view

* ----------------------------------------------------------------- comparator to logic
Xcmp_buf CMP VSS VSS VDD VDD CMP_LOGIC sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------- switch drivers
Xd_sel   l_sel   VSS VSS VDD VDD SEL    sky130_fd_sc_hd__buf_2
Xd_rst   l_rst   VSS VSS VDD VDD RST    sky130_fd_sc_hd__buf_2
Xd_clamp l_clamp VSS VSS VDD VDD CLAMP  sky130_fd_sc_hd__buf_2
Xd_azsh  l_az_sh VSS VSS VDD VDD AZ_SH  sky130_fd_sc_hd__buf_2
Xd_xfer  l_xfer  VSS VSS VDD VDD XFER   sky130_fd_sc_hd__buf_2
Xd_hold  l_hold  VSS VSS VDD VDD HOLD   sky130_fd_sc_hd__buf_2
Xd_az    l_az    VSS VSS VDD VDD AZ     sky130_fd_sc_hd__buf_2
Xd_rel0  l_rel0  VSS VSS VDD VDD REL0   sky130_fd_sc_hd__buf_2
Xd_rel1  l_rel1  VSS VSS VDD VDD REL1   sky130_fd_sc_hd__buf_2
Xd_rel2  l_rel2  VSS VSS VDD VDD REL2   sky130_fd_sc_hd__buf_2
Xd_latch l_latch VSS VSS VDD VDD LATCH  sky130_fd_sc_hd__buf_2
Xi_az    l_az    VSS VSS VDD VDD AZ_B   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------- latch offset steps
Xd_sp4 l_step_p4 VSS VSS VDD VDD STEP_P4 sky130_fd_sc_hd__buf_2
Xd_sp3 l_step_p3 VSS VSS VDD VDD STEP_P3 sky130_fd_sc_hd__buf_2
Xd_sp2 l_step_p2 VSS VSS VDD VDD STEP_P2 sky130_fd_sc_hd__buf_2
Xd_sp1 l_step_p1 VSS VSS VDD VDD STEP_P1 sky130_fd_sc_hd__buf_2
Xd_sp0 l_step_p0 VSS VSS VDD VDD STEP_P0 sky130_fd_sc_hd__buf_2
Xd_sn4 l_step_n4 VSS VSS VDD VDD STEP_N4 sky130_fd_sc_hd__buf_2
Xd_sn3 l_step_n3 VSS VSS VDD VDD STEP_N3 sky130_fd_sc_hd__buf_2
Xd_sn2 l_step_n2 VSS VSS VDD VDD STEP_N2 sky130_fd_sc_hd__buf_2
Xd_sn1 l_step_n1 VSS VSS VDD VDD STEP_N1 sky130_fd_sc_hd__buf_2
Xd_sn0 l_step_n0 VSS VSS VDD VDD STEP_N0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------- dac drivers
Xd_c0  l_code0 VSS VSS VDD VDD CODE0   sky130_fd_sc_hd__buf_2
Xd_c1  l_code1 VSS VSS VDD VDD CODE1   sky130_fd_sc_hd__buf_2
Xd_c2  l_code2 VSS VSS VDD VDD CODE2   sky130_fd_sc_hd__buf_2
Xd_c3  l_code3 VSS VSS VDD VDD CODE3   sky130_fd_sc_hd__buf_2
Xi_c0  l_code0 VSS VSS VDD VDD CODE0_B sky130_fd_sc_hd__inv_2
Xi_c1  l_code1 VSS VSS VDD VDD CODE1_B sky130_fd_sc_hd__inv_2
Xi_c2  l_code2 VSS VSS VDD VDD CODE2_B sky130_fd_sc_hd__inv_2
Xi_c3  l_code3 VSS VSS VDD VDD CODE3_B sky130_fd_sc_hd__inv_2
Xd_t0  l_trim0 VSS VSS VDD VDD TRIMQ0   sky130_fd_sc_hd__buf_2
Xd_t1  l_trim1 VSS VSS VDD VDD TRIMQ1   sky130_fd_sc_hd__buf_2
Xd_t2  l_trim2 VSS VSS VDD VDD TRIMQ2   sky130_fd_sc_hd__buf_2
Xd_t3  l_trim3 VSS VSS VDD VDD TRIMQ3   sky130_fd_sc_hd__buf_2
Xi_t0  l_trim0 VSS VSS VDD VDD TRIMQ0_B sky130_fd_sc_hd__inv_2
Xi_t1  l_trim1 VSS VSS VDD VDD TRIMQ1_B sky130_fd_sc_hd__inv_2
Xi_t2  l_trim2 VSS VSS VDD VDD TRIMQ2_B sky130_fd_sc_hd__inv_2
Xi_t3  l_trim3 VSS VSS VDD VDD TRIMQ3_B sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------- outputs
Xo_d0  l_dout0 VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
Xo_d1  l_dout1 VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
Xo_d2  l_dout2 VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
Xo_d3  l_dout3 VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
Xo_v   l_valid VSS VSS VDD VDD VALID sky130_fd_sc_hd__buf_2

.ends column
