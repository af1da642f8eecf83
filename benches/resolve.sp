* resolve.sp
* ============================================================================
* resolve.sp    comparator decision time after an opposite bit
* ============================================================================
.include "$ROOT/blocks/comparator.sp"
.include "$ROOT/benches/pins.sp"
.option num_threads=1
.option reltol=1e-4
.param overdrive = 0.006
.param delay = 50n
.param level = 0.45

* ---------------------------------------------------------------- supplies and references
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- controls through kit buffers
.include "$ROOT/benches/release_controls.sp"
* The logic's releases and offset search, as in the column. The opposite
* 4-LSB decisions are strobed at 1150 and 1350 ns, 50 ns after their code
* edges, and the 6 mV decisions at the code edges of 1200 and 1400 ns plus
* the delay under test. With a delay of 50 ns this is the product's own
* strobe.
Vsearch   search_strobe 0 pwl(0 0
+ 1150n 0 1151n {vdd} 1199n {vdd} 1200n 0
+ {1200e-9 + delay} 0 {1201e-9 + delay} {vdd} {1249e-9 + delay} {vdd} {1250e-9 + delay} 0
+ 1350n 0 1351n {vdd} 1399n {vdd} 1400n 0
+ {1400e-9 + delay} 0 {1401e-9 + delay} {vdd} {1449e-9 + delay} {vdd} {1450e-9 + delay} 0
+ 1550n 0 1551n {vdd} 1599n {vdd} 1600n 0 1650n 0 1651n {vdd} 1699n {vdd} 1700n 0
+ 1750n 0 1751n {vdd} 1799n {vdd} 1800n 0 1850n 0 1851n {vdd} 1899n {vdd} 1900n 0)

* ---------------------------------------------------------------- DAC codes on the rising edges
* Codes 8, 12, 8, 4, 8 from 0, 1100, 1200, 1300 and 1400 ns. The 4-LSB bits
* at 1150 and 1350 ns go the other way from the 6 mV bits timed at 1250 and
* 1450 ns. Codes 12, 8, 4, 8 from 1500 ns put a 4-LSB bit of the same sign
* before each 6 mV bit, so the input's edge runs against its final sign
* there. Only the product's strobe runs that far.
Vcode3    code3_in  0 pwl(0 {vdd} 1300n {vdd} 1301n 0 1400n 0 1401n {vdd} 1700n {vdd} 1701n 0 1800n 0 1801n {vdd})
Vcode2    code2_in  0 pwl(0 0 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0
+ 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0 1700n 0 1701n {vdd} 1800n {vdd} 1801n 0)
Vcode3b   code3b_in 0 pwl(0 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0 1700n 0 1701n {vdd} 1800n {vdd} 1801n 0)
Vcode2b   code2b_in 0 pwl(0 {vdd} 1100n {vdd} 1101n 0 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0 1400n 0 1401n {vdd}
+ 1500n {vdd} 1501n 0 1600n 0 1601n {vdd} 1700n {vdd} 1701n 0 1800n 0 1801n {vdd})
Vcode1    code1_in  0 0
Vcode0    code0_in  0 0
Vcode1b   code1b_in 0 {vdd}
Vcode0b   code0b_in 0 {vdd}
Xbuf_c3   code3_in  0 0 vdd vdd code3   sky130_fd_sc_hd__buf_2
Xbuf_c2   code2_in  0 0 vdd vdd code2   sky130_fd_sc_hd__buf_2
Xbuf_c1   code1_in  0 0 vdd vdd code1   sky130_fd_sc_hd__buf_2
Xbuf_c0   code0_in  0 0 vdd vdd code0   sky130_fd_sc_hd__buf_2
Xbuf_c3b  code3b_in 0 0 vdd vdd code3_b sky130_fd_sc_hd__buf_2
Xbuf_c2b  code2b_in 0 0 vdd vdd code2_b sky130_fd_sc_hd__buf_2
Xbuf_c1b  code1b_in 0 0 vdd vdd code1_b sky130_fd_sc_hd__buf_2
Xbuf_c0b  code0b_in 0 0 vdd vdd code0_b sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- trim at its centre code
Vtrim3    trim3_in  0 {vdd}
Vtrim0    trim0_in  0 0
Vtrim3b   trim3b_in 0 0
Vtrim0b   trim0b_in 0 {vdd}
Xbuf_t3   trim3_in  0 0 vdd vdd trim3   sky130_fd_sc_hd__buf_2
Xbuf_t2   trim0_in  0 0 vdd vdd trim2   sky130_fd_sc_hd__buf_2
Xbuf_t1   trim0_in  0 0 vdd vdd trim1   sky130_fd_sc_hd__buf_2
Xbuf_t0   trim0_in  0 0 vdd vdd trim0   sky130_fd_sc_hd__buf_2
Xbuf_t3b  trim3b_in 0 0 vdd vdd trim3_b sky130_fd_sc_hd__buf_2
Xbuf_t2b  trim0b_in 0 0 vdd vdd trim2_b sky130_fd_sc_hd__buf_2
Xbuf_t1b  trim0b_in 0 0 vdd vdd trim1_b sky130_fd_sc_hd__buf_2
Xbuf_t0b  trim0b_in 0 0 vdd vdd trim0_b sky130_fd_sc_hd__buf_2

Xdac 0 vz vfs code3 code2 code1 code0 code3_b code2_b code1_b code0_b
+ trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b inn dac

* ---------------------------------------------------------------- held signal
* The level is set to tap 8 from the operating point. The signal sits 6 mV
* above it for the first timed bit, 6 mV below it from 1300 ns and above it
* again from 1700 ns.
Vlevel    level    0   {level}
Vstep     step     0   pwl(0 {overdrive} 1300n {overdrive} 1301n {-overdrive} 1700n {-overdrive} 1701n {overdrive})
Bsignal   held     0   V = v(level) + v(step)
Rsignal   held     inp 2k
Csignal   inp      0   100f

* ---------------------------------------------------------------- comparator and its load
Xdut vdd 0 inp inn vcmp vcml cmp az rel0 rel1 rel2 latch ibias az_b
+    step_p4 step_p3 step_p2 step_p1 step_p0 step_n4 step_n3 step_n2 step_n1 step_n0 comparator
Xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
op
let tap = v(inn)
alterparam level = $&tap
save v(cmp) v(latch) v(vdd)

* ---------------------------------------------------------------- search state
* Each transient starts a new plot, so the search keeps its state in
* variables rather than vectors.
set delay_ns = 50
set lowest_right = 1000
set highest_wrong = 0
set tries = 0
set product_right = 0
set product_cmp_ns = 0
set lowest_cmp_ns = 0

* ---------------------------------------------------------------- one strobe delay
* Both 6 mV decisions are read 45 ns after their strobes, and the 4-LSB
* decisions before them must go the other way. The first run is the
* product's strobe, then a bisection closes to 1 ns.
while $tries < 8
  let delay_s = $delay_ns * 1e-9
  alterparam delay = $&delay_s
  reset
  if $tries = 0
    tran 0.1n 1900n
  else
    tran 0.1n 1500n
  end
  meas tran supply find v(vdd) at=1140n
  meas tran before_first  find v(cmp) at=1198n
  meas tran before_second find v(cmp) at=1398n
  let read_first  = 1245e-9 + $delay_ns * 1e-9
  let read_second = 1445e-9 + $delay_ns * 1e-9
  meas tran first  find v(cmp) at=$&read_first
  meas tran second find v(cmp) at=$&read_second
  let right = (before_first lt 0.1 * supply) * (before_second gt 0.9 * supply) * (first gt 0.9 * supply) * (second lt 0.1 * supply)
  let cmp_ns = 0
  if right
    let half   = supply / 2
    let top    = 0.9 * supply
    let bottom = 0.1 * supply
    let strobe_first  = 1199e-9 + $delay_ns * 1e-9
    let strobe_second = 1399e-9 + $delay_ns * 1e-9
    meas tran rising  trig v(latch) val=$&half td=$&strobe_first  rise=1 targ v(cmp) val=$&top    td=$&strobe_first  rise=1
    meas tran falling trig v(latch) val=$&half td=$&strobe_second rise=1 targ v(cmp) val=$&bottom td=$&strobe_second fall=1
    let cmp_ns = rising * 1e9
    if falling > rising
      let cmp_ns = falling * 1e9
    end
  end
  echo "delay $delay_ns ns: decisions $&before_first $&first $&before_second $&second, right $&right"

  if $tries = 0
    meas tran far_negative  find v(cmp) at=1598n
    meas tran near_negative find v(cmp) at=1698n
    meas tran far_positive  find v(cmp) at=1798n
    meas tran near_positive find v(cmp) at=1898n
    let same_sign = (far_negative lt 0.1 * supply) * (near_negative lt 0.1 * supply) * (far_positive gt 0.9 * supply) * (near_positive gt 0.9 * supply)
    echo "same-sign decisions: $&far_negative $&near_negative $&far_positive $&near_positive, right $&same_sign"
    let right = right * same_sign
    set product_right = "$&right"
    set product_cmp_ns = "$&cmp_ns"
    if right = 0
      break
    end
  end
  if right
    if $delay_ns < $lowest_right
      set lowest_right = $delay_ns
      set lowest_cmp_ns = "$&cmp_ns"
    end
  else
    if $delay_ns > $highest_wrong
      set highest_wrong = $delay_ns
    end
  end
  if $lowest_right - $highest_wrong <= 1
    break
  end
  let next_delay = floor(($lowest_right + $highest_wrong) / 2)
  set delay_ns = "$&next_delay"
  let next_tries = $tries + 1
  set tries = "$&next_tries"
end

* ---------------------------------------------------------------- decision time
* A wrong decision at the product's strobe, or a search that did not close
* to 1 ns, leaves the figure unprinted.
echo "product_strobe_right = $product_right"
if $product_right
  echo "product_strobe_to_cmp_ns = $product_cmp_ns"
  if $lowest_right - $highest_wrong <= 1
    let t_resolve_ns = $lowest_right + $lowest_cmp_ns
    echo "earliest_strobe_ns = $lowest_right"
    echo "strobe_to_cmp_ns = $lowest_cmp_ns"
    echo "t_resolve_ns = $&t_resolve_ns"
  end
end
.endc
.end
