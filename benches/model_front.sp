model front end: injection capacitance and the gain chain at two charges
* ============================================================================
* model_front.sp    pixel and S/H chain for the yield model
* ============================================================================
* The model bench fills in the two VINJ steps from the Cinj that it has
* measured, so both charges land near transitions 1 and 15 at every corner.
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
* Trapezoidal integration rings in the injection current after the reset
* edge, enough to spoil its integral.
.option method=gear
.param step_a=0.006 step_b=0.09
.include "$ROOT/blocks/sample_hold.sp"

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

* ---------------------------------------------------------------- row timing of the SAR logic, 1.6 us a row
Vsel     l_sel   0 pulse(0 {vdd} 0    1n 1n 599n  1.6u)
Vrst     l_rst   0 pulse(0 {vdd} 200n 1n 1n 99n   1.6u)
Vclamp   l_clamp 0 pulse(0 {vdd} 200n 1n 1n 299n  1.6u)
Vaz_sh   l_az_sh 0 pulse(0 {vdd} 0    1n 1n 199n  1.6u)
Vxfer    l_xfer  0 pulse(0 {vdd} 200n 1n 1n 199n  1.6u)
Vhold    l_hold  0 pulse(0 {vdd} 400n 1n 1n 1199n 1.6u)
Xd_sel   l_sel   VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_rst   l_rst   VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_clamp VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_az_sh l_az_sh VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_xfer  VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_hold  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- injection
* Row 1: a calibration step, taken back while RST holds DIODE, measures Cinj.
* Row 2 reads zero charge, row 3 reads step_a and row 4 reads step_b. Each
* step returns while the next reset holds DIODE.
Vinj_src vinj_src 0 pwl(0 1.0 1.7u 1.0 1.71u 0.9 1.85u 0.9 1.86u 1.0
+                       4.2u 1.0 4.21u {1.0-step_a} 5.01u {1.0-step_a} 5.03u 1.0
+                       5.8u 1.0 5.81u {1.0-step_b} 6.61u {1.0-step_b} 6.63u 1.0)
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- column front end
* The comparator's input capacitors and the VSH wire load the S/H.
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Cw_vsh   VSH VSS 60f

* Start from the reset level, because DIODE floats in the first operating point.
.ic v(diode)=0.78

.control
set num_threads=1
save v(diode) v(xpixel.out) v(col) v(vsh) v(vz) v(vinj_src) i(vinj_src)
tran 0.5n 7.3u

* ---------------------------------------------------------------- injection capacitance
meas tran cal_low  find v(vinj_src) at=1.845u
meas tran cal_high find v(vinj_src) at=1.89u
meas tran cal_q    integ i(vinj_src) from=1.845u to=1.898u
let cinj_ff = abs(cal_q) / (cal_high - cal_low) * 1e15
echo "cinj_ff = $&cinj_ff"

* ---------------------------------------------------------------- readings
* Row r reads DIODE, OUT and COL just before AZ_SH falls (r x 1.6 us + 190 ns)
* and VSH in hold (r x 1.6 us + 850 ns). Row 2 reads zero charge.
meas tran diode_2 find v(diode)      at=3.39u
meas tran out_2   find v(xpixel.out) at=3.39u
meas tran col_2   find v(col)        at=3.39u
meas tran vsh_2   find v(vsh)        at=4.05u
meas tran vz_2    find v(vz)         at=4.05u
meas tran diode_3 find v(diode)      at=4.99u
meas tran out_3   find v(xpixel.out) at=4.99u
meas tran col_3   find v(col)        at=4.99u
meas tran vsh_3   find v(vsh)        at=5.65u
meas tran diode_4 find v(diode)      at=6.59u
meas tran out_4   find v(xpixel.out) at=6.59u
meas tran col_4   find v(col)        at=6.59u
meas tran vsh_4   find v(vsh)        at=7.25u

let vsh_zero_mv = 1000 * (vsh_2 - vz_2)
let diode_a_mv  = 1000 * (diode_3 - diode_2)
let out_a_mv    = 1000 * (out_3 - out_2)
let col_a_mv    = 1000 * (col_3 - col_2)
let vsh_a_mv    = 1000 * (vsh_3 - vsh_2)
let diode_b_mv  = 1000 * (diode_4 - diode_2)
let out_b_mv    = 1000 * (out_4 - out_2)
let col_b_mv    = 1000 * (col_4 - col_2)
let vsh_b_mv    = 1000 * (vsh_4 - vsh_2)
echo "vsh_zero_mv = $&vsh_zero_mv"
echo "diode_a_mv = $&diode_a_mv"
echo "out_a_mv = $&out_a_mv"
echo "col_a_mv = $&col_a_mv"
echo "vsh_a_mv = $&vsh_a_mv"
echo "diode_b_mv = $&diode_b_mv"
echo "out_b_mv = $&out_b_mv"
echo "col_b_mv = $&col_b_mv"
echo "vsh_b_mv = $&vsh_b_mv"
.endc
.end
