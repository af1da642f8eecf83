* ============================================================================
* row_controls.sp    the SAR logic's row controls for front-end decks
* ============================================================================
* Decks without the logic drive the switch buffers with these waveforms. A
* row starts at time zero; rising-edge phases change on the cycle's start,
* REL1 and AZ half a cycle later, as the logic drives them.
.include "$ROOT/build/row_timing.sp"
.param cycle_s = {clock_ns * 1e-9}
.param row_s   = {row_ns * 1e-9}
.param edge_s  = 1e-9

* ----------------------------------------------------------------- phases
Vsel     l_sel   0 pulse(0 {vdd} {sel_first * cycle_s} {edge_s} {edge_s} {(sel_last - sel_first + 1) * cycle_s - edge_s} {row_s})
Vrst     l_rst   0 pulse(0 {vdd} {rst_cycle * cycle_s} {edge_s} {edge_s} {cycle_s - edge_s} {row_s})
Vclamp   l_clamp 0 pulse(0 {vdd} {clamp_first * cycle_s} {edge_s} {edge_s} {(clamp_last - clamp_first + 1) * cycle_s - edge_s} {row_s})
Vaz_sh   l_az_sh 0 pulse(0 {vdd} {az_sh_first * cycle_s} {edge_s} {edge_s} {(az_sh_last - az_sh_first + 1) * cycle_s - edge_s} {row_s})
Vxfer    l_xfer  0 pulse(0 {vdd} {xfer_first * cycle_s} {edge_s} {edge_s} {(xfer_last - xfer_first + 1) * cycle_s - edge_s} {row_s})
Vhold    l_hold  0 pulse(0 {vdd} {hold_first * cycle_s} {edge_s} {edge_s} {(hold_last - hold_first + 1) * cycle_s - edge_s} {row_s})
Vaz      l_az    0 pulse({vdd} 0 {(input_first + 0.5) * cycle_s} {edge_s} {edge_s} {(release_last - input_first + 1) * cycle_s - edge_s} {row_s})
Vrel0    l_rel0  0 pulse(0 {vdd} {release_first * cycle_s} {edge_s} {edge_s} {(release_last - release_first + 1) * cycle_s - edge_s} {row_s})
Vrel1    l_rel1  0 pulse(0 {vdd} {(release_first + 0.5) * cycle_s} {edge_s} {edge_s} {(release_last - release_first + 1) * cycle_s - edge_s} {row_s})
Vrel2    l_rel2  0 pulse(0 {vdd} {release2_first * cycle_s} {edge_s} {edge_s} {(release_last - release2_first + 1) * cycle_s - edge_s} {row_s})

* ----------------------------------------------------------------- switch buffers
Xd_sel   l_sel   vss vss vdd vdd sel   sky130_fd_sc_hd__buf_2
Xd_rst   l_rst   vss vss vdd vdd rst   sky130_fd_sc_hd__buf_2
Xd_clamp l_clamp vss vss vdd vdd clamp sky130_fd_sc_hd__buf_2
Xd_az_sh l_az_sh vss vss vdd vdd az_sh sky130_fd_sc_hd__buf_2
Xd_xfer  l_xfer  vss vss vdd vdd xfer  sky130_fd_sc_hd__buf_2
Xd_hold  l_hold  vss vss vdd vdd hold  sky130_fd_sc_hd__buf_2
Xd_az    l_az    vss vss vdd vdd az    sky130_fd_sc_hd__buf_2
Xi_az    l_az    vss vss vdd vdd az_b  sky130_fd_sc_hd__inv_2
Xd_rel0  l_rel0  vss vss vdd vdd rel0  sky130_fd_sc_hd__buf_2
Xd_rel1  l_rel1  vss vss vdd vdd rel1  sky130_fd_sc_hd__buf_2
Xd_rel2  l_rel2  vss vss vdd vdd rel2  sky130_fd_sc_hd__buf_2
Xd_latch l_latch vss vss vdd vdd latch sky130_fd_sc_hd__buf_2
