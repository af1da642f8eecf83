* ============================================================================
* release_controls.sp    comparator releases and offset search for its decks
* ============================================================================
* One row's releases, offset search and strobes as the logic drives them,
* row start at time zero. The deck drives search_strobe, the strobes of its
* own search after the offset search.
.include "$ROOT/build/row_timing.sp"
.param cycle_s = {clock_ns * 1e-9}
.param strobe_s = {(search_first + 0.5) * cycle_s}
.param offset_s = {(offset_first + 0.5) * cycle_s}

* ----------------------------------------------------------------- releases
Vaz       az_in    0 pulse({vdd} 0 {(input_first + 0.5) * cycle_s} 1n 1n 10u 20u)
Vrel0     rel0_in  0 pulse(0 {vdd} {release_first * cycle_s} 1n 1n 10u 20u)
Vrel1     rel1_in  0 pulse(0 {vdd} {(release_first + 0.5) * cycle_s} 1n 1n 10u 20u)
Vrel2     rel2_in  0 pulse(0 {vdd} {release2_first * cycle_s} 1n 1n 10u 20u)

* ----------------------------------------------------------------- strobes
Voffset   offset_strobe 0 pulse(0 {vdd} {offset_s} 1n 1n 49n {cycle_s})
Blatch    latch_in 0 V = time < {(offset_last + 1) * cycle_s} ? v(offset_strobe) : v(search_strobe)

* ----------------------------------------------------------------- offset search
* Each decision of the offset strobes is taken at the next rising edge, and
* lifts the latch input that lost: STEP_N when CMP is high, STEP_P when low.
Vedge4    edge4    0 pulse(0 {vdd} {(offset_first + 1) * cycle_s} 1n 1n 10u 20u)
Vedge3    edge3    0 pulse(0 {vdd} {(offset_first + 2) * cycle_s} 1n 1n 10u 20u)
Vedge2    edge2    0 pulse(0 {vdd} {(offset_first + 3) * cycle_s} 1n 1n 10u 20u)
Vedge1    edge1    0 pulse(0 {vdd} {(offset_first + 4) * cycle_s} 1n 1n 10u 20u)
Vedge0    edge0    0 pulse(0 {vdd} {(offset_first + 5) * cycle_s} 1n 1n 10u 20u)
Aedges    [cmp edge4 edge3 edge2 edge1 edge0] [cmp_d edge4_d edge3_d edge2_d edge1_d edge0_d] offset_input
Anot      cmp_d cmp_b_d offset_not
Ap4       cmp_b_d edge4_d NULL NULL step_p4_d NULL offset_flop
Ap3       cmp_b_d edge3_d NULL NULL step_p3_d NULL offset_flop
Ap2       cmp_b_d edge2_d NULL NULL step_p2_d NULL offset_flop
Ap1       cmp_b_d edge1_d NULL NULL step_p1_d NULL offset_flop
Ap0       cmp_b_d edge0_d NULL NULL step_p0_d NULL offset_flop
An4       cmp_d   edge4_d NULL NULL step_n4_d NULL offset_flop
An3       cmp_d   edge3_d NULL NULL step_n3_d NULL offset_flop
An2       cmp_d   edge2_d NULL NULL step_n2_d NULL offset_flop
An1       cmp_d   edge1_d NULL NULL step_n1_d NULL offset_flop
An0       cmp_d   edge0_d NULL NULL step_n0_d NULL offset_flop
Asteps    [step_p4_d step_p3_d step_p2_d step_p1_d step_p0_d step_n4_d step_n3_d step_n2_d step_n1_d step_n0_d]
+         [step_p4_in step_p3_in step_p2_in step_p1_in step_p0_in step_n4_in step_n3_in step_n2_in step_n1_in step_n0_in]
+         offset_output
.model offset_input  adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model offset_output dac_bridge out_low=0 out_high={vdd}
.model offset_not    d_inverter
.model offset_flop   d_dff ic=0

* ----------------------------------------------------------------- kit buffers
Xbuf_az    az_in    0 0 vdd vdd az    sky130_fd_sc_hd__buf_2
Xinv_az    az       0 0 vdd vdd az_b  sky130_fd_sc_hd__inv_2
Xbuf_rel0  rel0_in  0 0 vdd vdd rel0  sky130_fd_sc_hd__buf_2
Xbuf_rel1  rel1_in  0 0 vdd vdd rel1  sky130_fd_sc_hd__buf_2
Xbuf_rel2  rel2_in  0 0 vdd vdd rel2  sky130_fd_sc_hd__buf_2
Xbuf_latch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2
Xbuf_p4    step_p4_in 0 0 vdd vdd step_p4 sky130_fd_sc_hd__buf_2
Xbuf_p3    step_p3_in 0 0 vdd vdd step_p3 sky130_fd_sc_hd__buf_2
Xbuf_p2    step_p2_in 0 0 vdd vdd step_p2 sky130_fd_sc_hd__buf_2
Xbuf_p1    step_p1_in 0 0 vdd vdd step_p1 sky130_fd_sc_hd__buf_2
Xbuf_p0    step_p0_in 0 0 vdd vdd step_p0 sky130_fd_sc_hd__buf_2
Xbuf_n4    step_n4_in 0 0 vdd vdd step_n4 sky130_fd_sc_hd__buf_2
Xbuf_n3    step_n3_in 0 0 vdd vdd step_n3 sky130_fd_sc_hd__buf_2
Xbuf_n2    step_n2_in 0 0 vdd vdd step_n2 sky130_fd_sc_hd__buf_2
Xbuf_n1    step_n1_in 0 0 vdd vdd step_n1 sky130_fd_sc_hd__buf_2
Xbuf_n0    step_n0_in 0 0 vdd vdd step_n0 sky130_fd_sc_hd__buf_2
