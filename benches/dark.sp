pixel dark drift over one frame
* ============================================================================
* dark.sp    DIODE drift with reset off and no charge
* ============================================================================
.option num_threads=1
* ngspice puts gmin across every junction, and its default of 1 pS drove DIODE
* through the reset switch's junctions at 22 e- per 1.3 us. gmin is held far below
* the kit's own junction leakage, so that the leakage decides.
.option gmin=1e-18
.param step=0.06
.include blocks/sample_hold.sp

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"

* ---------------------------------------------------------------- controls
* Reset off at 1 us, clamp and select off after it as in a row. The frame is
* taken from 2 us, after the kicks of these edges have settled. The S/H
* holds, so COL carries its line and Cs only.
.include "$ROOT/build/row_timing.sp"
.param reset_off = 1u
.param clamp_off = {reset_off + (clamp_last - rst_cycle) * clock_ns * 1e-9}
.param select_off = {reset_off + (sel_last - rst_cycle) * clock_ns * 1e-9}
Vrst     l_rst   0 pwl(0 {vdd} {reset_off} {vdd} {reset_off + 1n} 0)
Vclamp   l_clamp 0 pwl(0 {vdd} {clamp_off} {vdd} {clamp_off + 1n} 0)
Vsel     l_sel   0 pwl(0 {vdd} {select_off} {vdd} {select_off + 1n} 0)
Vhigh    l_high  0 {vdd}
Vlow     l_low   0 0
Xd_rst   l_rst   VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_clamp VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_sel   l_sel   VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_az_sh l_low   VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_low   VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_high  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- calibration step
* After the frame a VINJ step through the pixel's Cinj gives DIODE's capacitance.
* An equal kit capacitor on the same step gives the charge.
Vinj_src vinj_src 0 pwl(0 1.0 28.5u 1.0 28.501u {1.0-step})
Rinj     vinj_src VINJ 1k
Vref_src vref_src 0 pwl(0 1.0 28.5u 1.0 28.501u {1.0-step})
Xref_cap vref_src 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ---------------------------------------------------------------- pixel with its load
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Cw_vsh   VSH VSS 110f

* DIODE floats in the first operating point
.ic v(diode)=0.78

.control
set num_threads=1
save v(diode) v(xpixel.out) v(xpixel.cln) v(vdd) i(vref_src)
tran 2n 29.5u 0 20n

* ---------------------------------------------------------------- readings
let t0 = 2u
let t1 = t0 + 12.8u
let t2 = t0 + 25.6u
let d0 = -1
let d1 = -1
let d2 = -1
let before = -1
let after = -1
meas tran d0 find v(diode) at=$&t0
meas tran d1 find v(diode) at=$&t1
meas tran d2 find v(diode) at=$&t2
meas tran before find v(diode) at=28.4u
meas tran after find v(diode) at=28.9u
meas tran q_step integ i(vref_src) from=28.4u to=28.9u
if (d0 < 0) | (d1 < 0) | (d2 < 0) | (before < 0) | (after < 0)
  echo "error: a DIODE reading is missing"
  quit 1
end

* ---------------------------------------------------------------- capacitance and drift
* The drift over the 0.5 us of the step is taken out at the frame's rate.
let rate = (d2 - d0)/(t2 - t0)
let dv_step = (after - before) - rate*0.5u
if abs(dv_step) < 1m
  echo "error: the calibration step did not reach DIODE"
  quit 1
end
let q_e = 1.602177e-19
let c_node = abs(q_step/dv_step)
let drift_e = (d2 - d0)*c_node/q_e
let first_e = (d1 - d0)*c_node/q_e
let second_e = (d2 - d1)*c_node/q_e
let c_node_ff = c_node*1e15
let rate_e_us = drift_e/25.6
let integration_max_us = 10/(abs(rate_e_us) + 1e-9)

* A drift under 1 e- is within the solver's tolerance (1 uV is 0.1 e-), so the
* longest integration time is then given as ten frames, a lower bound.
if abs(drift_e) < 1
  let integration_max_us = 256
end

* ---------------------------------------------------------------- storage nodes inside the rails
meas tran diode_min min v(diode)       from=$&t0 to=$&t2
meas tran diode_max max v(diode)       from=$&t0 to=$&t2
meas tran out_min   min v(xpixel.out)  from=$&t0 to=$&t2
meas tran out_max   max v(xpixel.out)  from=$&t0 to=$&t2
meas tran cln_min   min v(xpixel.cln)  from=$&t0 to=$&t2
meas tran cln_max   max v(xpixel.cln)  from=$&t0 to=$&t2
meas tran supply    min v(vdd)         from=$&t0 to=$&t2
let margins = vector(6)
let margins[0] = diode_min
let margins[1] = out_min
let margins[2] = cln_min
let margins[3] = supply - diode_max
let margins[4] = supply - out_max
let margins[5] = supply - cln_max
let rail_margin_mv = 1000*vecmin(margins)

echo "c_node_ff = $&c_node_ff"
echo "drift_e = $&drift_e"
echo "drift_first_half_e = $&first_e"
echo "drift_second_half_e = $&second_e"
echo "integration_max_us = $&integration_max_us"
echo "diode_v = $&d0"
echo "out_max_v = $&out_max"
echo "cln_min_v = $&cln_min"
echo "rail_margin_mv = $&rail_margin_mv"
.endc
.end
