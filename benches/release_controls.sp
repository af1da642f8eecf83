* ============================================================================
* release_controls.sp    the comparator's clamp releases for its own decks
* ============================================================================
* One row's releases as the logic drives them, row start at time zero. The
* deck drives latch_in itself.
.include "$ROOT/build/row_timing.sp"
.param cycle_s = {clock_ns * 1e-9}
.param strobe_s = {(search_first + 0.5) * cycle_s}

* ----------------------------------------------------------------- releases
Vaz       az_in    0 pulse({vdd} 0 {(release2_first + 0.5) * cycle_s} 1n 1n 10u 20u)
Vrel0     rel0_in  0 pulse(0 {vdd} {release_first * cycle_s} 1n 1n 10u 20u)
Vrel1     rel1_in  0 pulse(0 {vdd} {(release_first + 0.5) * cycle_s} 1n 1n 10u 20u)
Vrel2     rel2_in  0 pulse(0 {vdd} {release2_first * cycle_s} 1n 1n 10u 20u)

* ----------------------------------------------------------------- kit buffers
Xbuf_az    az_in    0 0 vdd vdd az    sky130_fd_sc_hd__buf_2
Xinv_az    az       0 0 vdd vdd az_b  sky130_fd_sc_hd__inv_2
Xbuf_rel0  rel0_in  0 0 vdd vdd rel0  sky130_fd_sc_hd__buf_2
Xbuf_rel1  rel1_in  0 0 vdd vdd rel1  sky130_fd_sc_hd__buf_2
Xbuf_rel2  rel2_in  0 0 vdd vdd rel2  sky130_fd_sc_hd__buf_2
Xbuf_latch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
