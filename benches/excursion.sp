dulsar excursion: comparator storage nodes over whole conversions
* ============================================================================
* excursion.sp    storage node swing over SAR conversions
* ============================================================================
.include "$ROOT/blocks/comparator.sp"
.include "$ROOT/blocks/sar_view.sp"
.include "$ROOT/benches/pins.sp"
.option num_threads=1
.option reltol=1e-4

* ---------------------------------------------------------------- supplies and references
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- clock, reset, trim 8
Vclk      clk_src   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk      clk_src   clk 50
Vrstn     rstn_src  0 pwl(0 0 120n 0 121n {vdd})
Rrstn     rstn_src  rst_n 50
Vstart    start     0 {vdd}
Vtrim3    trim3     0 {vdd}
Vtrim0    trim0     0 0

* ---------------------------------------------------------------- held signal
* Row r starts at 150 ns + r * 1.6 us and VSH moves at 250 ns of the row,
* during the S/H transfer. Rows 0 to 4 hold 0.20, 0.80, 0.20, 0.47 and
* 0.80 V: both ends beyond the DAC's range, which saturate the preamplifier
* at every bit, and one level inside it.
Vheld     held      0 pwl(0 0.20
+ 1990n 0.20 2010n 0.80
+ 3590n 0.80 3610n 0.20
+ 5190n 0.20 5210n 0.47
+ 6790n 0.47 6810n 0.80)
Rheld     held      vsh 2k
Cheld     vsh       0   100f

* ---------------------------------------------------------------- SAR logic
Xlogic    clk rst_n start cmp_logic trim3 trim0 trim0 trim0
+         l_sel l_rst l_clamp l_az_sh l_xfer l_hold l_az l_rel0 l_rel1 l_rel2 l_latch
+         l_code3 l_code2 l_code1 l_code0 l_trim3 l_trim2 l_trim1 l_trim0
+         l_dout3 l_dout2 l_dout1 l_dout0 l_valid
+         l_step_p4 l_step_p3 l_step_p2 l_step_p1 l_step_p0
+         l_step_n4 l_step_n3 l_step_n2 l_step_n1 l_step_n0 sar_view
.model sar_logic  d_cosim simulation="$ROOT/build/sar_cosim.so"

* ---------------------------------------------------------------- switch and DAC drivers
Xcmp_buf  cmp     0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2
Xd_az     l_az    0 0 vdd vdd az        sky130_fd_sc_hd__buf_2
Xi_az     l_az    0 0 vdd vdd az_b      sky130_fd_sc_hd__inv_2
Xd_rel0   l_rel0  0 0 vdd vdd rel0      sky130_fd_sc_hd__buf_2
Xd_rel1   l_rel1  0 0 vdd vdd rel1      sky130_fd_sc_hd__buf_2
Xd_rel2   l_rel2  0 0 vdd vdd rel2      sky130_fd_sc_hd__buf_2
Xd_latch  l_latch 0 0 vdd vdd latch     sky130_fd_sc_hd__buf_2
Xd_sp4    l_step_p4 0 0 vdd vdd step_p4 sky130_fd_sc_hd__buf_2
Xd_sp3    l_step_p3 0 0 vdd vdd step_p3 sky130_fd_sc_hd__buf_2
Xd_sp2    l_step_p2 0 0 vdd vdd step_p2 sky130_fd_sc_hd__buf_2
Xd_sp1    l_step_p1 0 0 vdd vdd step_p1 sky130_fd_sc_hd__buf_2
Xd_sp0    l_step_p0 0 0 vdd vdd step_p0 sky130_fd_sc_hd__buf_2
Xd_sn4    l_step_n4 0 0 vdd vdd step_n4 sky130_fd_sc_hd__buf_2
Xd_sn3    l_step_n3 0 0 vdd vdd step_n3 sky130_fd_sc_hd__buf_2
Xd_sn2    l_step_n2 0 0 vdd vdd step_n2 sky130_fd_sc_hd__buf_2
Xd_sn1    l_step_n1 0 0 vdd vdd step_n1 sky130_fd_sc_hd__buf_2
Xd_sn0    l_step_n0 0 0 vdd vdd step_n0 sky130_fd_sc_hd__buf_2
Xd_c0     l_code0 0 0 vdd vdd code0     sky130_fd_sc_hd__buf_2
Xd_c1     l_code1 0 0 vdd vdd code1     sky130_fd_sc_hd__buf_2
Xd_c2     l_code2 0 0 vdd vdd code2     sky130_fd_sc_hd__buf_2
Xd_c3     l_code3 0 0 vdd vdd code3     sky130_fd_sc_hd__buf_2
Xi_c0     l_code0 0 0 vdd vdd code0_b   sky130_fd_sc_hd__inv_2
Xi_c1     l_code1 0 0 vdd vdd code1_b   sky130_fd_sc_hd__inv_2
Xi_c2     l_code2 0 0 vdd vdd code2_b   sky130_fd_sc_hd__inv_2
Xi_c3     l_code3 0 0 vdd vdd code3_b   sky130_fd_sc_hd__inv_2
Xd_t0     l_trim0 0 0 vdd vdd trimq0    sky130_fd_sc_hd__buf_2
Xd_t1     l_trim1 0 0 vdd vdd trimq1    sky130_fd_sc_hd__buf_2
Xd_t2     l_trim2 0 0 vdd vdd trimq2    sky130_fd_sc_hd__buf_2
Xd_t3     l_trim3 0 0 vdd vdd trimq3    sky130_fd_sc_hd__buf_2
Xi_t0     l_trim0 0 0 vdd vdd trimq0_b  sky130_fd_sc_hd__inv_2
Xi_t1     l_trim1 0 0 vdd vdd trimq1_b  sky130_fd_sc_hd__inv_2
Xi_t2     l_trim2 0 0 vdd vdd trimq2_b  sky130_fd_sc_hd__inv_2
Xi_t3     l_trim3 0 0 vdd vdd trimq3_b  sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- DAC, comparator and wire loads
Xdac      0 vz vfs code3 code2 code1 code0 code3_b code2_b code1_b code0_b
+         trimq3 trimq2 trimq1 trimq0 trimq3_b trimq2_b trimq1_b trimq0_b vdac dac
Xdut      vdd 0 vsh vdac vcmp vcml cmp az rel0 rel1 rel2 latch ibias az_b
+         step_p4 step_p3 step_p2 step_p1 step_p0 step_n4 step_n3 step_n2 step_n1 step_n0 comparator
Cw_vsh    vsh  0 10f
Cw_dac    vdac 0 10f

.control
set num_threads=1
save v(vdd) v(valid) v(l_dout3) v(l_dout2) v(l_dout1) v(l_dout0) v(l_valid)
+ v(xdut.xcore.gate1_p) v(xdut.xcore.gate1_n) v(xdut.xcore.out1_p) v(xdut.xcore.out1_n)
+ v(xdut.xcore.gate2_p) v(xdut.xcore.gate2_n) v(xdut.xcore.out2_p) v(xdut.xcore.out2_n)
+ v(xdut.xcore.latch_p) v(xdut.xcore.latch_n)
tran 0.2n 8150n 0 0.5n

meas tran supply find v(vdd) at=8100n
let half = supply / 2

* ---------------------------------------------------------------- codes
* The rows beyond the range must read 0 and 15. The code of row 3 moves
* with the corner's LSB and is printed only. DOUT is read 1560 ns into each row.
let expected = vector(5)
let expected[0] = 0
let expected[1] = 15
let expected[2] = 0
let expected[3] = -1
let expected[4] = 15
let wrong = 0
let r = 0
while r < 5
  let at = 150n + r * 1.6u + 1560n
  let bit3 = -1
  let bit2 = -1
  let bit1 = -1
  let bit0 = -1
  meas tran bit3 find v(l_dout3) at=$&at
  meas tran bit2 find v(l_dout2) at=$&at
  meas tran bit1 find v(l_dout1) at=$&at
  meas tran bit0 find v(l_dout0) at=$&at
  if (bit3 lt 0) or (bit2 lt 0) or (bit1 lt 0) or (bit0 lt 0)
    echo "error: no output code in row $&r"
    quit 1
  end
  let code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
  echo "code_row$&r = $&code"
  if (expected[r] ge 0) and (code <> expected[r])
    let wrong = wrong + 1
  end
  let r = r + 1
end
echo "codes_wrong = $&wrong"

* ---------------------------------------------------------------- excursions
* Every node is taken over all five rows, auto-zero included.
let highest = 0
let lowest = supply
foreach node gate1_p gate1_n out1_p out1_n gate2_p gate2_n out2_p out2_n latch_p latch_n
  meas tran top    max v(xdut.xcore.$node) from=150n to=8150n
  meas tran bottom min v(xdut.xcore.$node) from=150n to=8150n
  let top_mv    = top * 1e3
  let bottom_mv = bottom * 1e3
  echo "max_$node = $&top_mv"
  echo "min_$node = $&bottom_mv"
  if top > highest
    let highest = top
  end
  if bottom < lowest
    let lowest = bottom
  end
end

* ---------------------------------------------------------------- margin to the rails
* Every node must stay within 200 mV of the rails, short of forward bias on
* the clamps' junctions.
let above_vdd_mv = (highest - supply) * 1e3
let lowest_mv = lowest * 1e3
echo "above_vdd_mv = $&above_vdd_mv"
echo "lowest_mv = $&lowest_mv"
let margin_high = 200 - above_vdd_mv
let margin_low  = 200 + lowest_mv
let rail_margin_mv = margin_high
if margin_low < margin_high
  let rail_margin_mv = margin_low
end
echo "rail_margin_mv = $&rail_margin_mv"
.endc
.end
