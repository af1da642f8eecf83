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
.param cycle = 100n

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- controls through kit buffers
* The SAR logic's row timing: the clamps release at 400, 450 and 500 ns and AZ
* falls at 550 ns, so every release is stored while both input capacitors
* still sit on INP. The first decision is latched at 650 ns.
Vaz       az_in    0 pulse({vdd} 0 550n 1n 1n 10u  20u)
Vrel0     rel0_in  0 pulse(0 {vdd} 400n 1n 1n 10u  20u)
Vrel1     rel1_in  0 pulse(0 {vdd} 450n 1n 1n 10u  20u)
Vrel2     rel2_in  0 pulse(0 {vdd} 500n 1n 1n 10u  20u)
Vlatch    latch_in 0 pulse(0 {vdd} 650n 1n 1n 49n  {cycle})
Xbuf_az    az_in    0 0 vdd vdd az    sky130_fd_sc_hd__buf_2
Xinv_az    az       0 0 vdd vdd az_b  sky130_fd_sc_hd__inv_2
Xbuf_rel0  rel0_in  0 0 vdd vdd rel0  sky130_fd_sc_hd__buf_2
Xbuf_rel1  rel1_in  0 0 vdd vdd rel1  sky130_fd_sc_hd__buf_2
Xbuf_rel2  rel2_in  0 0 vdd vdd rel2  sky130_fd_sc_hd__buf_2
Xbuf_latch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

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
Vwindow   window   0 pulse(0 1 699n 0.5n 0.5n 1n {cycle})
Bstep     0 search I = 1p / 1.5n * {range} * pow(0.5, floor((time - 650n) / {cycle}) + 1) * v(window) * (v(cmp_b) < v(vdd) / 2 ? 1 : -1)
Edac      dac      0   search 0 1
Xtap      dac      inn 0 sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm tap tree
Ctap      inn      0   20f

* ---------------------------------------------------------------- comparator and its load
Xdut vdd 0 inp inn vcmp vcml cmp az rel0 rel1 rel2 latch ibias az_b comparator
Xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(search) v(cmp) v(held) v(vdd)
tran 0.2n 2150n

* ---------------------------------------------------------------- trip point
meas tran trip   find v(search) at=2150n
meas tran signal find v(held)   at=2150n
meas tran supply find v(vdd)    at=2150n
meas tran high   max  v(cmp) from=660n to=2150n
meas tran low    min  v(cmp) from=660n to=2150n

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
