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
.include "$ROOT/benches/pins.sp"

* ---------------------------------------------------------------- row controls
.include "$ROOT/benches/row_controls.sp"
Vlatch   l_latch 0 0

* ---------------------------------------------------------------- injection
* Row 1: a calibration step, taken back while RST holds DIODE, measures Cinj.
* Row 2 reads zero charge, row 3 reads step_a and row 4 reads step_b. Each
* step returns while the next reset holds DIODE.
.param calibrate_s = {row_s + 100e-9}
.param inject_s    = {inject_ns * 1e-9}
.param return_s    = {return_ns * 1e-9}
Vinj_src vinj_src 0 pwl(0 1.0 {calibrate_s} 1.0 {calibrate_s + 10n} 0.9 {calibrate_s + 150n} 0.9 {calibrate_s + 160n} 1.0
+ {2 * row_s + inject_s} 1.0 {2 * row_s + inject_s + 10n} {1.0-step_a} {3 * row_s + return_s} {1.0-step_a} {3 * row_s + return_s + 20n} 1.0
+ {3 * row_s + inject_s} 1.0 {3 * row_s + inject_s + 10n} {1.0-step_b} {4 * row_s + return_s} {1.0-step_b} {4 * row_s + return_s + 20n} 1.0)
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- column front end
* The comparator's input capacitors and the VSH wire load the S/H.
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Cw_vsh   VSH VSS 60f

* Start from the reset level, because DIODE floats in the first operating point.
.ic v(diode)=0.78
.csparam row_ns={row_ns} inject_ns={inject_ns} az_sh_last={az_sh_last} clock_ns={clock_ns}

.control
set num_threads=1
save v(diode) v(xpixel.out) v(col) v(vsh) v(vz) v(vinj_src) i(vinj_src)
let row = row_ns * 1e-9
let stop = 4 * row + 0.9e-6
tran 0.5n $&stop

* ---------------------------------------------------------------- injection capacitance
let cal_at = row + 250e-9
let cal_before = cal_at - 5e-9
let cal_after = cal_at + 40e-9
let cal_end = cal_at + 48e-9
meas tran cal_low  find v(vinj_src) at=$&cal_before
meas tran cal_high find v(vinj_src) at=$&cal_after
meas tran cal_q    integ i(vinj_src) from=$&cal_before to=$&cal_end
let cinj_ff = abs(cal_q) / (cal_high - cal_low) * 1e15
echo "cinj_ff = $&cinj_ff"

* ---------------------------------------------------------------- readings
* Row r reads DIODE, OUT and COL just before AZ_SH falls and VSH in hold,
* 150 ns before the next charge arrives. Row 2 reads zero charge.
* A measure named after a saved node (diode, col, vsh, vz) replaces that node's
* waveform, so every later row read nothing and its step came out zero.
let k = 2
while k < 5
  let before = k * row + (az_sh_last + 1) * clock_ns * 1e-9 - 10e-9
  let held = k * row + inject_ns * 1e-9 - 150e-9
  meas tran diode_at find v(diode)      at=$&before
  meas tran out_at   find v(xpixel.out) at=$&before
  meas tran col_at   find v(col)        at=$&before
  meas tran vsh_at   find v(vsh)        at=$&held
  meas tran vz_at    find v(vz)         at=$&held
  if k = 2
    let diode_2 = diode_at
    let out_2 = out_at
    let col_2 = col_at
    let vsh_2 = vsh_at
    let vz_2 = vz_at
  end
  if k = 3
    let diode_3 = diode_at
    let out_3 = out_at
    let col_3 = col_at
    let vsh_3 = vsh_at
  end
  if k = 4
    let diode_4 = diode_at
    let out_4 = out_at
    let col_4 = col_at
    let vsh_4 = vsh_at
  end
  let k = k + 1
end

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
