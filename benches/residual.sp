dulsar residual: comparator offset split into its sources
* ============================================================================
* residual.sp    residual offset split into injection and rest
* ============================================================================
.include "$ROOT/blocks/comparator.sp"
.option num_threads=1
.option reltol=1e-4

.param vinp  = 0.45
.param range = 0.032

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- controls through kit buffers
.include "$ROOT/benches/release_controls.sp"
Vsearch   search_strobe 0 pulse(0 {vdd} {strobe_s} 1n 1n 49n {cycle_s})

* ---------------------------------------------------------------- held signal
Vsignal   held     0   {vinp}
Rsignal   held     inp 2k
Csignal   inp      0   100f

* ---------------------------------------------------------------- binary search of the trip point
* The same search as the offset bench: one step per cycle just before the
* DAC edge, halving every cycle, fifteen decisions.
Vstart    start    0   {vinp}
Rstart    search   start 1e12
Csearch   search   0   1p
Vwindow   window   0 pulse(0 1 {strobe_s + 49e-9} 0.5n 0.5n 1n {cycle_s})
Bstep     0 search I = 1p / 1.5n * {range} * pow(0.5, floor((time - {strobe_s}) / {cycle_s}) + 1) * v(window) * (v(cmp_b) < v(vdd) / 2 ? 1 : -1)
Edac      dac      0   search 0 1
Xtap      dac      inn 0 sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm tap tree
Ctap      inn      0   20f

* ---------------------------------------------------------------- comparator and its load
Xdut vdd 0 inp inn vcmp vcml cmp az rel0 rel1 rel2 latch ibias az_b
+    step_p4 step_p3 step_p2 step_p1 step_p0 step_n4 step_n3 step_n2 step_n1 step_n0 comparator
Xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(search) v(cmp) v(held) v(vdd) v(inp) v(inn)
+ v(xdut.xcore.latch_p) v(xdut.xcore.latch_n)
+ v(step_p4) v(step_p3) v(step_p2) v(step_p1) v(step_p0)
+ v(step_n4) v(step_n3) v(step_n2) v(step_n1) v(step_n0)
tran 0.2n 2650n

meas tran trip   find v(search) at=2650n
meas tran signal find v(held)   at=2650n
meas tran supply find v(vdd)    at=2650n
meas tran high   max  v(cmp) from=1160n to=2650n
meas tran low    min  v(cmp) from=1160n to=2650n
if high < 0.9 * supply or low > 0.1 * supply
  echo "error: no decision change within the search range"
  quit 1
end
let total = trip - signal

* ---------------------------------------------------------------- latch inputs across the offset search
* REL2 rises at 500 ns and the offset strobes fall at 600 to 1000 ns, each
* with the step that its decision takes. AZ falls at 1050 ns and the first
* strobe of the trip search rises at 1150 ns. The search stores the latch's
* offset and the REL2 step. No later storage takes the last offset strobe
* with its step, nor the AZ edge: that is the injection, measured from just
* before the last strobe to just before the first search strobe, and printed
* in its two parts as well. The rest is what the search had left before its
* last step.
let difference = v(xdut.xcore.latch_p) - v(xdut.xcore.latch_n)
meas tran clamped  find difference at=498n
meas tran released find difference at=548n
meas tran before   find difference at=948n
meas tran stepped  find difference at=1045n
meas tran zero     find difference at=1145n

* ---------------------------------------------------------------- gain and latch offset
* The last eight strobes see inputs within 0.25 mV of the trip point. A line
* through their latch-input differences gives the gain, and its value at the
* trip point (an input of minus the residual) is the latch's own offset with
* its sign reversed.
let input = v(inp) - v(inn)
let count = 8
let x = vector(count)
let y = vector(count)
let k = 0
while k < count
  let at = 1145n + (k + 7) * 100n
  meas tran x_at find input at=$&at
  meas tran y_at find difference at=$&at
  let x[k] = x_at
  let y[k] = y_at
  let k = k + 1
end
let x_mean = mean(x)
let y_mean = mean(y)
let gain = mean((x - x_mean) * (y - y_mean)) / mean((x - x_mean) * (x - x_mean))
let at_trip = y_mean - gain * (total + x_mean)

* ---------------------------------------------------------------- input-referred terms
let residual_mv     = total * 1e3
let injection_mv    = (zero - before) / gain * 1e3
let rest_mv         = residual_mv - injection_mv
let last_step_mv    = (stepped - before) / gain * 1e3
let az_edge_mv      = (zero - stepped) / gain * 1e3
let clamp_mv        = (released - clamped) / gain * 1e3
let latch_offset_mv = -at_trip * 1e3
let searched_mv     = (before - released) * 1e3
echo "gain = $&gain"
echo "residual_mv = $&residual_mv"
echo "injection_mv = $&injection_mv"
echo "rest_mv = $&rest_mv"
echo "last_step_mv = $&last_step_mv"
echo "az_edge_mv = $&az_edge_mv"
echo "clamp_mv = $&clamp_mv"
echo "latch_offset_mv = $&latch_offset_mv"
echo "searched_mv = $&searched_mv"
.endc
.end
