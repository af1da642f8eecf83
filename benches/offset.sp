* offset.sp
* ============================================================================
* offset.sp    comparator trip point after auto-zero
* ============================================================================
.include "$ROOT/blocks/comparator.sp"
.option num_threads=1

* The default reltol let the latch take wrong decisions with 24 mV at its
* inputs, so the search runs at 1e-4.
.option reltol=1e-4

.param vinp  = 0.45
.param range = 0.032

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- controls through kit buffers
.include "$ROOT/benches/release_controls.sp"
* Every clamp releases and the latch's offset is searched while AZ is still
* high, with both input capacitors on INP. The trip point's first decision is
* latched on the low half of the first search cycle.
Vsearch   search_strobe 0 pulse(0 {vdd} {strobe_s} 1n 1n 49n {cycle_s})

* ---------------------------------------------------------------- held signal
Vsignal   held     0   {vinp}
Rsignal   held     inp 2k
Csignal   inp      0   100f

* ---------------------------------------------------------------- binary search of the trip point
* The search node integrates one step per cycle just before the DAC edge, up
* when CMP is high, and the step halves every cycle (fifteen decisions, 1 uV).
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
save v(search) v(cmp) v(held) v(vdd)
tran 0.2n 2650n

* ---------------------------------------------------------------- trip point
meas tran trip   find v(search) at=2650n
meas tran signal find v(held)   at=2650n
meas tran supply find v(vdd)    at=2650n
meas tran high   max  v(cmp) from=1160n to=2650n
meas tran low    min  v(cmp) from=1160n to=2650n

* A comparator that never changes its decision has an offset beyond the
* search range, and the run prints no figure.
if high > 0.9 * supply and low < 0.1 * supply
  let offset_mv = (trip - signal) * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "no decision change within the search range"
end
.endc
.end
