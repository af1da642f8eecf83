dulsar stored: comparator with a worst-case stage offset stored
* ============================================================================
* stored.sp    preamplifier linearity at a 4.5-sigma stored offset
* ============================================================================
.include "$ROOT/blocks/comparator.sp"
.option num_threads=1
.option reltol=1e-4
.param level = 0.45

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- controls through kit buffers
.include "$ROOT/benches/release_controls.sp"
* The logic's releases and offset search, then strobes from the second
* search cycle on
Vsearch   search_strobe 0 pulse(0 {vdd} {strobe_s + cycle_s} 1n 1n 49n {cycle_s})

* ---------------------------------------------------------------- inputs
* INP holds the level. INN steps so that the input is +1 mV and -1 mV for
* the small-signal gain after the offset search and before any other
* strobe, then +6 mV and -6 mV for the decisions at 1250 and 1350 ns.
Vheld     held     0   {level}
Rheld     held     inp 2k
Cheld     inp      0   100f
Vdac      dac      0   pwl(0 {level}
+ 1060n {level}         1061n {level - 0.001}
+ 1120n {level - 0.001} 1121n {level + 0.001}
+ 1180n {level + 0.001} 1181n {level}
+ 1200n {level}         1201n {level - 0.006}
+ 1300n {level - 0.006} 1301n {level + 0.006})
Xtap      dac      inn 0 sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm tap tree
Ctap      inn      0   20f

* ---------------------------------------------------------------- comparator and its load
Xdut vdd 0 inp inn vcmp vcml cmp az rel0 rel1 rel2 latch ibias az_b
+    step_p4 step_p3 step_p2 step_p1 step_p0 step_n4 step_n3 step_n2 step_n1 step_n0 comparator
Xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(cmp) v(vdd) v(inp) v(inn)
+ v(xdut.xcore.out1_p) v(xdut.xcore.out1_n) v(xdut.xcore.gate2_p) v(xdut.xcore.gate2_n)
+ v(xdut.xcore.out2_p) v(xdut.xcore.out2_n)

* ---------------------------------------------------------------- worst-case stage offset
* 4.5 sigma of an input pair's threshold difference: the kit gives
* 3.356 mV um over sqrt(W L) with its geometry factors, 2.79 mV a device
* at W 4 um and L 0.5 um, so 3.95 mV a pair. It is added to the threshold
* of one input device of each stage, on top of the corner's own shift. The
* latch gets 4.5 sigma of its own offset (9.6 mV at its inputs, residual
* bench on the schematic core) on one input device, which the offset search
* must take up. Run 0 has no offset, runs 1 and 2 carry it with either sign.
set offset_v = 0.0178
set latch_offset_v = 0.0432
set run = 0
set wrong = 0
set gain1_nominal = 0
set gain2_nominal = 0
set worst_ratio1 = 10
set worst_ratio2 = 10
while $run < 3
  reset
  let sign = 0
  if $run = 1
    let sign = 1
  end
  if $run = 2
    let sign = -1
  end
  let shift1 = @m.xdut.xcore.xinput1_p.msky130_fd_pr__nfet_01v8[delvto] + sign * $offset_v
  let shift2 = @m.xdut.xcore.xinput2_p.msky130_fd_pr__nfet_01v8[delvto] + sign * $offset_v
  alter @m.xdut.xcore.xinput1_p.msky130_fd_pr__nfet_01v8[delvto] = $&shift1
  alter @m.xdut.xcore.xinput2_p.msky130_fd_pr__nfet_01v8[delvto] = $&shift2
  let shift3 = @m.xdut.xcore.xlatch_input_p.msky130_fd_pr__nfet_01v8[delvto] + sign * $latch_offset_v
  alter @m.xdut.xcore.xlatch_input_p.msky130_fd_pr__nfet_01v8[delvto] = $&shift3
  tran 0.1n 1400n

  meas tran supply find v(vdd) at=1040n
  let out1 = v(xdut.xcore.out1_p) - v(xdut.xcore.out1_n)
  let gate2 = v(xdut.xcore.gate2_p) - v(xdut.xcore.gate2_n)
  let out2 = v(xdut.xcore.out2_p) - v(xdut.xcore.out2_n)
  let input = v(inp) - v(inn)
  meas tran stored1 find out1 at=1045n
  meas tran stored2 find out2 at=1045n
  meas tran input_high find input at=1115n
  meas tran input_low  find input at=1175n
  meas tran out1_high  find out1  at=1115n
  meas tran out1_low   find out1  at=1175n
  meas tran gate2_high find gate2 at=1115n
  meas tran gate2_low  find gate2 at=1175n
  meas tran out2_high  find out2  at=1115n
  meas tran out2_low   find out2  at=1175n
  meas tran positive   find v(cmp) at=1295n
  meas tran negative   find v(cmp) at=1395n

  * ---------------------------------------------------------------- stages and decisions
  let gain1 = (out1_high - out1_low) / (input_high - input_low)
  let gain2 = (out2_high - out2_low) / (gate2_high - gate2_low)
  let stored1_mv = stored1 * 1e3
  let stored2_mv = stored2 * 1e3
  let right = (positive gt 0.9 * supply) * (negative lt 0.1 * supply)
  echo "run $run: stored $&stored1_mv and $&stored2_mv mV, stage gains $&gain1 and $&gain2, decisions right $&right"
  if right = 0
    let next_wrong = $wrong + 1
    set wrong = "$&next_wrong"
  end
  if $run = 0
    set gain1_nominal = "$&gain1"
    set gain2_nominal = "$&gain2"
  else
    let ratio1 = gain1 / $gain1_nominal
    let ratio2 = gain2 / $gain2_nominal
    if ratio1 < $worst_ratio1
      set worst_ratio1 = "$&ratio1"
    end
    if ratio2 < $worst_ratio2
      set worst_ratio2 = "$&ratio2"
    end
    echo "stored1_mv_run$run = $&stored1_mv"
    echo "stored2_mv_run$run = $&stored2_mv"
  end
  let next_run = $run + 1
  set run = "$&next_run"
end

* ---------------------------------------------------------------- figures
* Each stage's gain at the stored offset, over its gain at none.
echo "stage1_gain_nominal = $gain1_nominal"
echo "stage2_gain_nominal = $gain2_nominal"
echo "stage1_gain_ratio = $worst_ratio1"
echo "stage2_gain_ratio = $worst_ratio2"
echo "decisions_wrong = $wrong"
.endc
.end
