# ============================================================================
# sar.sdc    constraints of the SAR logic, 10 MHz
# ============================================================================
current_design sar

# ----------------------------------------------------------------- clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition  0.2 [get_clocks clk]

# ----------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------- inputs
# START and TRIM come from the row driver on the clock. CMP is the
# comparator's decision, valid 30 ns after the falling edge that strobes it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay 20 -clock clk [get_ports {start trim[*] rst_n}]
set_input_delay 30 -clock clk -clock_fall [get_ports cmp]

# ----------------------------------------------------------------- outputs
# Each phase and code must reach its kit buffer 2.5 ns after the edge that
# launches it, which leaves 0.5 ns of the plan's 3 ns to the buffer.
set rising  [get_ports {sel rst clamp az_sh xfer hold rel0 rel2 code[*] trim_q[*] dout[*] valid}]
set falling [get_ports {az rel1}]
set_load 0.01 [all_outputs]
set_output_delay 97.5 -clock clk -max $rising
set_output_delay 0    -clock clk -min $rising
set_output_delay 97.5 -clock clk -clock_fall -max $falling
set_output_delay 0    -clock clk -clock_fall -min $falling

# Timing exception: LATCH is the clock's low phase gated by the strobe
# enable, so it carries the clock and gets no output delay. The enable's
# latch is timed with borrowing. OpenSTA infers no gating check on the AND
# that joins enable and clock, so that gate is left untimed: its enable
# changes only after a rising edge, through a register and the latch, while
# the inverted clock is already low. The strobe's width and its delay from
# the falling edge are judged by the column's transient benches.
