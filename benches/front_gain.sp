front-end gain and zero-charge level
* ============================================================================
* front_gain.sp    pixel and S/H conversion of one charge
* ============================================================================
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
.param step=0.06
.include blocks/sample_hold.sp
.include blocks/comparator.sp

* ---------------------------------------------------------------- supplies and references
Vdd      VDD 0 {vdd}
Vss      VSS 0 0
Ibias    VDD IBIAS 2u
Rbias    VDD IBIAS 10meg
Vz_src   vz_src 0 0.25
Rz       vz_src VZ 1k
Cz       VZ 0 10p
Vcl_src  vcl_src 0 0.30
Rcl      vcl_src VCLAMP 1k
Ccl      VCLAMP 0 10p
Vcm_src  vcm_src 0 1.2
Rcm      vcm_src VCMP 1k
Ccm      VCMP 0 10p
Vml_src  vml_src 0 1.3
Rml      vml_src VCML 1k
Cml      VCML 0 10p
Vdac_src vdac_src 0 0.25
Rdac     vdac_src VDAC 60k
Cw_dac   VDAC 0 10f

* ---------------------------------------------------------------- row timing of the SAR logic, 1.6 us a row
Vsel     l_sel   0 pulse(0 {vdd} 0    1n 1n 599n  1.6u)
Vrst     l_rst   0 pulse(0 {vdd} 200n 1n 1n 99n   1.6u)
Vclamp   l_clamp 0 pulse(0 {vdd} 200n 1n 1n 299n  1.6u)
Vaz_sh   l_az_sh 0 pulse(0 {vdd} 0    1n 1n 199n  1.6u)
Vxfer    l_xfer  0 pulse(0 {vdd} 200n 1n 1n 199n  1.6u)
Vhold    l_hold  0 pulse(0 {vdd} 400n 1n 1n 1199n 1.6u)
Vaz      l_az    0 pulse({vdd} 0 550n 1n 1n 499n  1.6u)
Vrel0    l_rel0  0 pulse(0 {vdd} 400n 1n 1n 599n  1.6u)
Vrel1    l_rel1  0 pulse(0 {vdd} 450n 1n 1n 599n  1.6u)
Vrel2    l_rel2  0 pulse(0 {vdd} 500n 1n 1n 499n  1.6u)
Vlatch   l_latch 0 0
Xd_sel   l_sel   VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_rst   l_rst   VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_clamp VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_az_sh l_az_sh VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_xfer  VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_hold  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2
Xd_az    l_az    VSS VSS VDD VDD AZ    sky130_fd_sc_hd__buf_2
Xi_az    l_az    VSS VSS VDD VDD AZ_B  sky130_fd_sc_hd__inv_2
Xd_rel0  l_rel0  VSS VSS VDD VDD REL0  sky130_fd_sc_hd__buf_2
Xd_rel1  l_rel1  VSS VSS VDD VDD REL1  sky130_fd_sc_hd__buf_2
Xd_rel2  l_rel2  VSS VSS VDD VDD REL2  sky130_fd_sc_hd__buf_2
Xd_latch l_latch VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- injection
* Electrons arrive in cycle 10 of row 3 and are read in row 4. VINJ returns while
* row 4's reset holds DIODE. An equal kit capacitor on a stiff step gives the
* charge, Cinj times the step.
Vinj_src vinj_src 0 pwl(0 1.0 4.2u 1.0 4.201u {1.0-step} 5.01u {1.0-step} 5.011u 1.0)
Rinj     vinj_src VINJ 1k
Vref_src vref_src 0 pwl(0 1.0 4.2u 1.0 4.201u {1.0-step})
Xref_cap vref_src 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Xcmp     VDD VSS VSH_CMP VDAC VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B comparator
Rvsh     VSH VSH_CMP 20
Cw_vsh   VSH_CMP VSS 10f

* Start from the reset level, because DIODE floats in the first operating point.
.ic v(diode)=0.78

.control
set num_threads=1
save v(vsh) v(vz) i(vref_src)
tran 0.5n 5.7u
meas tran vsh_zero    find v(vsh) at=4.05u
meas tran vz_zero     find v(vz)  at=4.05u
meas tran vsh_charge  find v(vsh) at=5.65u
meas tran vsh_settle  find v(vsh) at=5.2u
meas tran q_inj       integ i(vref_src) from=4.1u to=4.3u
let electrons = abs(q_inj)/1.602e-19
let zero_mv = 1000*(vsh_zero - vz_zero)
let lsb_mv = 1000*(vsh_charge - vsh_zero)/(electrons/100)
let settle_mv = 1000*(vsh_charge - vsh_settle)
echo "electrons = $&electrons"
echo "vsh_zero_mv = $&zero_mv"
echo "lsb_mv = $&lsb_mv"
echo "transfer_error_mv = $&settle_mv"
.endc
.end
