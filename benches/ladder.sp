ladder: dac tap voltages and DNL over every trim code (DC operating points)
* ============================================================================
* ladder.sp  DAC tap voltages, DNL and trim range
* ============================================================================
.option num_threads=1
* Tap voltages are compared to 0.01 LSB, so node voltages must converge far
* below the default 1e-3 relative tolerance.
.option reltol=1e-6 vntol=1e-9

* ---------------------------------------------------------------- supplies
.include "$ROOT/benches/pins.sp"

* ---------------------------------------------------------------- references

* ---------------------------------------------------------------- code and trim
* The two sweep sources carry the code numbers. Each bit is split off to a
* logic level and reaches the DAC through a kit buffer on the supply.
Vcode     code      0         0
Vtrim     trim      0         0
Bcode3    code3_in  0         V = {vdd} * (floor(V(code) / 8 + 0.01) - 2 * floor(V(code) / 16 + 0.01))
Bcode2    code2_in  0         V = {vdd} * (floor(V(code) / 4 + 0.01) - 2 * floor(V(code) / 8 + 0.01))
Bcode1    code1_in  0         V = {vdd} * (floor(V(code) / 2 + 0.01) - 2 * floor(V(code) / 4 + 0.01))
Bcode0    code0_in  0         V = {vdd} * (floor(V(code) + 0.01) - 2 * floor(V(code) / 2 + 0.01))
Bcode3b   code3b_in 0         V = {vdd} - V(code3_in)
Bcode2b   code2b_in 0         V = {vdd} - V(code2_in)
Bcode1b   code1b_in 0         V = {vdd} - V(code1_in)
Bcode0b   code0b_in 0         V = {vdd} - V(code0_in)
Btrim3    trim3_in  0         V = {vdd} * (floor(V(trim) / 8 + 0.01) - 2 * floor(V(trim) / 16 + 0.01))
Btrim2    trim2_in  0         V = {vdd} * (floor(V(trim) / 4 + 0.01) - 2 * floor(V(trim) / 8 + 0.01))
Btrim1    trim1_in  0         V = {vdd} * (floor(V(trim) / 2 + 0.01) - 2 * floor(V(trim) / 4 + 0.01))
Btrim0    trim0_in  0         V = {vdd} * (floor(V(trim) + 0.01) - 2 * floor(V(trim) / 2 + 0.01))
Btrim3b   trim3b_in 0         V = {vdd} - V(trim3_in)
Btrim2b   trim2b_in 0         V = {vdd} - V(trim2_in)
Btrim1b   trim1b_in 0         V = {vdd} - V(trim1_in)
Btrim0b   trim0b_in 0         V = {vdd} - V(trim0_in)

Xbuf_c3   code3_in  0 0 vdd vdd code3   sky130_fd_sc_hd__buf_2
Xbuf_c2   code2_in  0 0 vdd vdd code2   sky130_fd_sc_hd__buf_2
Xbuf_c1   code1_in  0 0 vdd vdd code1   sky130_fd_sc_hd__buf_2
Xbuf_c0   code0_in  0 0 vdd vdd code0   sky130_fd_sc_hd__buf_2
Xbuf_c3b  code3b_in 0 0 vdd vdd code3_b sky130_fd_sc_hd__buf_2
Xbuf_c2b  code2b_in 0 0 vdd vdd code2_b sky130_fd_sc_hd__buf_2
Xbuf_c1b  code1b_in 0 0 vdd vdd code1_b sky130_fd_sc_hd__buf_2
Xbuf_c0b  code0b_in 0 0 vdd vdd code0_b sky130_fd_sc_hd__buf_2
Xbuf_t3   trim3_in  0 0 vdd vdd trim3   sky130_fd_sc_hd__buf_2
Xbuf_t2   trim2_in  0 0 vdd vdd trim2   sky130_fd_sc_hd__buf_2
Xbuf_t1   trim1_in  0 0 vdd vdd trim1   sky130_fd_sc_hd__buf_2
Xbuf_t0   trim0_in  0 0 vdd vdd trim0   sky130_fd_sc_hd__buf_2
Xbuf_t3b  trim3b_in 0 0 vdd vdd trim3_b sky130_fd_sc_hd__buf_2
Xbuf_t2b  trim2b_in 0 0 vdd vdd trim2_b sky130_fd_sc_hd__buf_2
Xbuf_t1b  trim1b_in 0 0 vdd vdd trim1_b sky130_fd_sc_hd__buf_2
Xbuf_t0b  trim0b_in 0 0 vdd vdd trim0_b sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- DAC and load
Xdac      0 vz vfs code3 code2 code1 code0 code3_b code2_b code1_b code0_b
+         trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b vdac dac
Xcin      vdac 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ comparator input, 50 fF

.control
set num_threads=1
save v(vdac) v(vdd) v(trim0) v(code0)

* ---------------------------------------------------------------- sweep
* Code is swept inside trim, so point 16 t + c holds trim t and code c.
dc Vcode 0 15 1 Vtrim 0 15 1
let tap = v(vdac)
if length(tap) <> 256
  echo "ERROR: sweep returned $&length(tap) points, 256 expected"
  quit 1
end

* ---------------------------------------------------------------- logic levels
* A weak buffer level would leave a switch half on: check the drive here.
let level_error = 0
let level_tol = 0.05
let rail = v(vdd)[0]
if vecmin(v(trim0)) > level_tol
  let level_error = 1
end
if vecmax(v(trim0)) < rail - level_tol
  let level_error = 1
end
if vecmin(v(code0)) > level_tol
  let level_error = 1
end
if vecmax(v(code0)) < rail - level_tol
  let level_error = 1
end
if level_error
  echo "ERROR: code or trim drive does not reach the rails"
  quit 1
end

* ---------------------------------------------------------------- DNL per trim
let span = vector(16)
let dnl_trim = vector(16)
let dnl_worst = 0
let t = 0
while t < 16
  let base = 16 * t
  let span[t] = tap[base + 15] - tap[base]
  let lsb = span[t] / 15
  let worst = 0
  let c = 0
  while c < 15
    let dnl = abs((tap[base + c + 1] - tap[base + c]) / lsb - 1)
    if dnl > worst
      let worst = dnl
    end
    let c = c + 1
  end
  let dnl_trim[t] = worst
  if worst > dnl_worst
    let dnl_worst = worst
  end
  let t = t + 1
end

* ---------------------------------------------------------------- trim range
let ratio = span / span[8]
let step_max = 0
let step_min = 100
let t = 0
while t < 15
  let step = 100 * (ratio[t + 1] / ratio[t] - 1)
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let t = t + 1
end

* ---------------------------------------------------------------- report
echo "trim  span_mV  ratio  dnl_LSB"
let t = 0
while t < 16
  let span_mv = 1000 * 16 / 15 * span[t]
  let r = ratio[t]
  let d = dnl_trim[t]
  let lsb_mv = 1000 * span[t] / 15
  echo "$&t  $&span_mv  $&r  $&d"
  echo "lsb_mv_trim$&t = $&lsb_mv"
  let t = t + 1
end
let lsb_trim8_mv = 1000 * span[8] / 15
let tap0_v = tap[128]
let span_ratio_min = ratio[0]
let span_ratio_max = ratio[15]
echo "dnl_abs_max_lsb = $&dnl_worst"
echo "trim_step_max_pct = $&step_max"
echo "trim_step_min_pct = $&step_min"
echo "span_ratio_min = $&span_ratio_min"
echo "span_ratio_max = $&span_ratio_max"
echo "lsb_trim8_mv = $&lsb_trim8_mv"
echo "tap0_v = $&tap0_v"
.endc
.end
