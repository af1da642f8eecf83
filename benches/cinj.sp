injection capacitance measured from the VINJ current
* ============================================================================
* cinj.sp    injected charge with the pixel in reset and integrating
* ============================================================================
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
.param step=0.1
.include blocks/sample_hold.sp

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"

* ---------------------------------------------------------------- controls
* Reset until 300 ns, then integration. VINJ steps down at 100 ns, with the
* diode held, and back up at 500 ns, with the diode free.
Vrst     l_rst  0 pwl(0 {vdd} 300n {vdd} 301n 0)
Vlow     l_low  0 0
Xd_rst   l_rst  VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_rst  VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_sel   l_low  VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_az_sh l_low  VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_low  VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_low  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- injection
Vinj_src vinj_src 0 pwl(0 1.0 100n 1.0 101n {1.0-step} 500n {1.0-step} 501n 1.0)
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold

* ---------------------------------------------------------------- reference capacitor
* An equal kit capacitor with its plate on ground gives Cinj times the step.
Vref_src vref_src 0 pwl(0 1.0 100n 1.0 101n {1.0-step})
Rref     vref_src REF_TOP 1k
Xref_cap REF_TOP 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
tran 0.1n 700n
meas tran q_reset     integ i(vinj_src) from=90n  to=290n
meas tran q_integrate integ i(vinj_src) from=490n to=690n
meas tran q_true      integ i(vref_src) from=90n  to=290n
meas tran diode_drop  find v(diode) at=99n
meas tran diode_held  find v(diode) at=150n
let step_v = 0.1
let cinj = abs(q_reset)/step_v*1e15
let cinj_true = abs(q_true)/step_v*1e15
let ratio_reset = abs(q_reset/q_true)
let ratio_integrate = abs(q_integrate/q_true)
let held_mv = 1000*(diode_held - diode_drop)
echo "cinj_ff = $&cinj"
echo "cinj_true_ff = $&cinj_true"
echo "cinj_ratio = $&ratio_reset"
echo "integrate_ratio = $&ratio_integrate"
echo "diode_shift_in_reset_mv = $&held_mv"
.endc
.end
