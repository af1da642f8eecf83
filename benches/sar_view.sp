dulsar sar_view: the SAR logic's d_cosim view on the bench's inputs
* ============================================================================
* sar_view.sp    logic view as the column instantiates it
* ============================================================================
* benches/sar_view.py writes stimulus.sp beside this deck, with the inputs'
* sources and the .tran line.
.include "$ROOT/blocks/sar_view.sp"
.include "stimulus.sp"
.param vdd=1.8
.option num_threads=1

Xlogic clk rst_n start cmp trim3 trim2 trim1 trim0
+      sel rst clamp az_sh xfer hold az rel0 rel1 rel2 latch
+      code3 code2 code1 code0 trim_q3 trim_q2 trim_q1 trim_q0 dout3 dout2 dout1 dout0 valid
+      step_p4 step_p3 step_p2 step_p1 step_p0 step_n4 step_n3 step_n2 step_n1 step_n0 sar_view
.model sar_logic d_cosim simulation="$ROOT/build/sar_cosim.so"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata outputs.txt v(sel) v(rst) v(clamp) v(az_sh) v(xfer) v(hold) v(az) v(rel0) v(rel1) v(rel2) v(latch)
+ v(code3) v(code2) v(code1) v(code0) v(trim_q3) v(trim_q2) v(trim_q1) v(trim_q0)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(valid)
+ v(step_p4) v(step_p3) v(step_p2) v(step_p1) v(step_p0) v(step_n4) v(step_n3) v(step_n2) v(step_n1) v(step_n0)
.endc
.end
