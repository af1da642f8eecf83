image lag of the front end from row to row
* ============================================================================
* lag.sp    front-end memory of the previous row's charge
* ============================================================================
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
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
Vml_src  vml_src 0 1.2
Rml      vml_src VCML 1k
Cml      VCML 0 10p
Vdac_src vdac_src 0 0.45
Rdac     vdac_src VDAC 60k
Cw_dac   VDAC 0 10f

* ---------------------------------------------------------------- row timing as built, 1.6 us a row
* AZ rises at 1050 ns and falls at 550 ns of the next row, so it starts high.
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
Vlatch   l_latch 0 pwl(0 {vdd} 650n {vdd} 651n 0 700n 0 701n {vdd} 750n {vdd} 751n 0 800n 0 801n {vdd}
+                      850n {vdd} 851n 0 900n 0 901n {vdd} 950n {vdd} 951n 0 1000n 0 1001n {vdd}) r=0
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
* Row r starts at r * 1.6 us and reads the charge injected in cycle 10 of row
* r - 1. Rows 0 and 1 settle the pixel, rows 2 to 8 read 0, 0, 1500, 0, 750,
* 750 and 0 e-. Each step is taken back at 240 ns of its reading row, while RST
* is high.
.param qe=1.602177e-19 cinj=2.645f vinj0=1.0
Vinj_src vinj_src 0 pwl(
+ 0      {vinj0}
+ 5800n  {vinj0} 5810n  {vinj0-1500*qe/cinj} 6630n  {vinj0-1500*qe/cinj} 6650n  {vinj0}
+ 9000n  {vinj0} 9010n  {vinj0-750*qe/cinj}  9830n  {vinj0-750*qe/cinj}  9850n  {vinj0}
+ 10600n {vinj0} 10610n {vinj0-750*qe/cinj}  11430n {vinj0-750*qe/cinj}  11450n {vinj0})
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Xcmp     VDD VSS VSH VDAC VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B comparator
Cw_vsh   VSH VSS 10f

* DIODE floats in the first operating point
.ic v(diode)=0.78

.control
set num_threads=1
save v(vsh)
* The auto-zero switches open within a nanosecond of the plate switch closing.
* With the default step the zero level moved by up to 5 mV from run to run
* setting, so the step is held at 0.2 ns.
tran 0.2n 13.4u 0 0.2n

* ---------------------------------------------------------------- readings
* VSH in hold, 540 ns into each reading row. The rows read 0, 0, 1500, 0, 750,
* 750 and 0 e-, after 0, 0, 0, 1500, 0, 750 and 750 e-.
let reading = vector(7)
let k = 0
while k < 7
  let at = (k + 2) * 1.6u + 540n
  let value = -1
  meas tran value find v(vsh) at=$&at
  if value < 0
    echo "error: no VSH reading in row $&k"
    quit 1
  end
  let reading[k] = value
  let k = k + 1
end

* ---------------------------------------------------------------- memory
* Each estimate compares two rows with the same charge and a different previous
* charge, so the conversion's own curvature cancels. The change is taken per
* unit of the previous charge's own VSH step.
let zero = reading[1]
let full = reading[2]
let half = reading[4]
let after_full = 1000 * (reading[3] - reading[1])
let after_half = 1000 * (reading[5] - reading[4])
let zero_after_half = 1000 * (reading[6] - reading[1])
let memory_full = 100 * (reading[3] - reading[1]) / (full - zero)
let memory_half = 100 * (reading[5] - reading[4]) / (half - zero)
let memory_zero_half = 100 * (reading[6] - reading[1]) / (half - zero)
let lag = memory_full
if abs(memory_half) gt abs(lag)
  let lag = memory_half
end
if abs(memory_zero_half) gt abs(lag)
  let lag = memory_zero_half
end
let lsb = 1000 * (full - zero) / 15
echo "vsh_zero = $&zero"
echo "vsh_full = $&full"
echo "lsb_mv = $&lsb"
echo "zero_after_full_mv = $&after_full"
echo "half_after_half_mv = $&after_half"
echo "zero_after_half_mv = $&zero_after_half"
echo "memory_full_pct = $&memory_full"
echo "memory_half_pct = $&memory_half"
echo "memory_zero_half_pct = $&memory_zero_half"
echo "lag_pct = $&lag"
.endc
.end
