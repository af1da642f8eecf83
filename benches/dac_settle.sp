dac_settle: tap tree and ladder settling into the comparator input
* ============================================================================
* dac_settle.sp  DAC settling through the tap tree into 60 fF
* ============================================================================
.option num_threads=1

* ---------------------------------------------------------------- supplies
.include "$ROOT/benches/pins.sp"

* ---------------------------------------------------------------- references

* ---------------------------------------------------------------- trim
* Trim 15 puts the top taps where the NMOS switches are weakest, and trim 0
* has the smallest LSB and the largest tap resistance. The control section
* runs both.
.param trim_code = 15
Vtrim3    trim3_in  0         {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim2    trim2_in  0         {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim1    trim1_in  0         {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0    trim0_in  0         {vdd * (trim_code - 2 * floor(trim_code / 2))}
Vtrim3b   trim3b_in 0         {vdd * (1 - floor(trim_code / 8) + 2 * floor(trim_code / 16))}
Vtrim2b   trim2b_in 0         {vdd * (1 - floor(trim_code / 4) + 2 * floor(trim_code / 8))}
Vtrim1b   trim1b_in 0         {vdd * (1 - floor(trim_code / 2) + 2 * floor(trim_code / 4))}
Vtrim0b   trim0b_in 0         {vdd * (1 - trim_code + 2 * floor(trim_code / 2))}

* ---------------------------------------------------------------- code sequence
* Codes change every 50 ns with 1 ns edges: 0 8 12 14 15 8 4 2 1 0 8 4 6 7 8
* 12 10 9 8. This holds two whole conversions (to 15 and to 0), the start of
* a conversion from either end, and the 7 to 8 step that turns every switch.
Vcode3    code3_in   0 pwl(
+ 0 0 50n 0 51n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd}
+ 550n {vdd} 551n 0 700n 0 701n {vdd})
Vcode3b   code3b_in  0 pwl(
+ 0 {vdd} 50n {vdd} 51n 0 300n 0 301n {vdd} 500n {vdd} 501n 0
+ 550n 0 551n {vdd} 700n {vdd} 701n 0)
Vcode2    code2_in   0 pwl(
+ 0 0 100n 0 101n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd}
+ 350n {vdd} 351n 0 550n 0 551n {vdd} 700n {vdd} 701n 0
+ 750n 0 751n {vdd} 800n {vdd} 801n 0)
Vcode2b   code2b_in  0 pwl(
+ 0 {vdd} 100n {vdd} 101n 0 250n 0 251n {vdd} 300n {vdd} 301n 0
+ 350n 0 351n {vdd} 550n {vdd} 551n 0 700n 0 701n {vdd}
+ 750n {vdd} 751n 0 800n 0 801n {vdd})
Vcode1    code1_in   0 pwl(
+ 0 0 150n 0 151n {vdd} 250n {vdd} 251n 0 350n 0 351n {vdd}
+ 400n {vdd} 401n 0 600n 0 601n {vdd} 700n {vdd} 701n 0
+ 800n 0 801n {vdd} 850n {vdd} 851n 0)
Vcode1b   code1b_in  0 pwl(
+ 0 {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd} 351n 0
+ 400n 0 401n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd}
+ 800n {vdd} 801n 0 850n 0 851n {vdd})
Vcode0    code0_in   0 pwl(
+ 0 0 200n 0 201n {vdd} 250n {vdd} 251n 0 400n 0 401n {vdd}
+ 450n {vdd} 451n 0 650n 0 651n {vdd} 700n {vdd} 701n 0
+ 850n 0 851n {vdd} 900n {vdd} 901n 0)
Vcode0b   code0b_in  0 pwl(
+ 0 {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd} 400n {vdd} 401n 0
+ 450n 0 451n {vdd} 650n {vdd} 651n 0 700n 0 701n {vdd}
+ 850n {vdd} 851n 0 900n 0 901n {vdd})

* ---------------------------------------------------------------- kit buffers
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
Cw_vdac   vdac 0 10f                                        $ estimated wire load, DAC to comparator

.control
set num_threads=1
let settle_worst = 0
foreach trim_value 15 0
  alterparam trim_code = $trim_value
  reset
  save v(vdac)
  tran 0.05n 950n 0 0.05n

* ---------------------------------------------------------------- LSB of this trim
* Code 15 is held from 200 to 250 ns and code 0 from 450 to 500 ns. Levels
* are averaged over the last nanosecond of a step.
  let window = (time gt 248.5n) * (time lt 249.5n)
  let top_v = mean(v(vdac) * window) / mean(window)
  let window = (time gt 498.5n) * (time lt 499.5n)
  let bottom_v = mean(v(vdac) * window) / mean(window)
  let lsb = (top_v - bottom_v) / 15
  if lsb lt 0.01
    echo "ERROR: LSB of $&lsb V at trim $trim_value, the DAC does not follow the code"
    quit 1
  end
  let band = 0.05 * lsb

* ---------------------------------------------------------------- settling per step
* A step settles at the last time that VDAC lies outside 0.05 LSB of its value
* at the end of the step, counted from the middle of the code edge.
  let worst = 0
  let step = 1
  while step lt 19
    let start = step * 50n + 0.5n
    let finish = start + 49n
    let window = (time gt (finish - 1n)) * (time lt finish)
    let final_v = mean(v(vdac) * window) / mean(window)
    let outside = (abs(v(vdac) - final_v) gt band) * (time gt start) * (time lt finish)
    let settle = vecmax(outside * time) - start
    if settle gt worst
      let worst = settle
    end
    let step = step + 1
  end
  let worst_ns = worst * 1e9
  let lsb_mv = lsb * 1000
  echo "trim $trim_value: LSB $&lsb_mv mV, worst settling $&worst_ns ns"
  if worst gt settle_worst
    let settle_worst = worst
  end
end
let t_settle_ns = settle_worst * 1e9
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
