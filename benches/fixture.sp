* ============================================================================
* fixture.sp    column with its pins, clock and trim
* ============================================================================
* The deck that includes this sets trim and drives VINJ itself.
* KLU runs the column about twice as fast as the default solver here. It
* is not used for .noise, where it gives wrong results.
.option klu

* ngspice puts gmin across every junction, and its default of 1 pS drives
* DIODE through the reset switch's junctions at about 20 e- per row. It is
* held far below the kit's own junction leakage.
.option gmin=1e-18

.include "$ROOT/blocks/sample_hold.sp"
.include "$ROOT/blocks/comparator.sp"
.include "$ROOT/blocks/sar_view.sp"
.include "$ROOT/blocks/column.sp"

* ----------------------------------------------------------------- pins and row timing
.include "$ROOT/benches/pins.sp"
.include "$ROOT/build/row_timing.sp"

* ----------------------------------------------------------------- clock and control
* 10 MHz, 1 ns edges, 50 Ohm source
Vclk   clk_src 0 pulse(0 {vdd} {first_edge_ns*1e-9} 1n 1n {clock_ns*0.5e-9-1e-9} {clock_ns*1e-9})
Rclk   clk_src clk 50
Vrstn  rstn_src 0 pwl(0 0 {reset_release_ns*1e-9} 0 {reset_release_ns*1e-9+1e-9} {vdd})
Rrstn  rstn_src rst_n 50
Vstart start_src 0 {vdd}
Rstart start_src start 50

* ----------------------------------------------------------------- trim pins
Vtrim3 trim3 0 {vdd*floor(trim/8)}
Vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* ----------------------------------------------------------------- column
Xcol vdd 0 ibias vz vclamp vcmp vcml vfs vinj clk rst_n start
+    trim3 trim2 trim1 trim0 dout3 dout2 dout1 dout0 valid column
.model sar_logic d_cosim simulation="$ROOT/build/sar_cosim.so"

* ----------------------------------------------------------------- output loads
Cd3 dout3 0 20f
Cd2 dout2 0 20f
Cd1 dout1 0 20f
Cd0 dout0 0 20f
Cv  valid 0 20f
