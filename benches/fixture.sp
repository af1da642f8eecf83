* ============================================================================
* fixture.sp    column with its references, clock and trim pins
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
.include "$ROOT/blocks/column.sp"

* ----------------------------------------------------------------- supply
Vdd  vdd 0 {vdd}

* ----------------------------------------------------------------- references
.param vref_cmp=1.2 vref_cml=1.3
.include "$ROOT/benches/references.sp"
* Reference buffers of the chip: 1 kOhm output with 10 pF at the pin
Vz    vz_src    0 0.25
Rz    vz_src    vz    1k
Cz    vz        0     10p
Vcl   vcl_src   0 0.30
Rcl   vcl_src   vclamp 1k
Ccl   vclamp    0     10p
Vcmp  vcmp_src  0 {vref_cmp}
Rcmp  vcmp_src  vcmp  1k
Ccmp  vcmp      0     10p
Vcml  vcml_src  0 {vref_cml}
Rcml  vcml_src  vcml  1k
Ccml  vcml      0     10p
Vfs   vfs_src   0 {vref_fs}
Rfs   vfs_src   vfs   1k
Cfs   vfs       0     10p

* ----------------------------------------------------------------- bias current
Ibias vdd ibias 2u
Rbias vdd ibias 10meg

* ----------------------------------------------------------------- clock and control
* 10 MHz, 1 ns edges, rising edges at 50 ns + n * 100 ns, 50 Ohm source
Vclk   clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk   clk_src clk 50
Vrstn  rstn_src 0 pwl(0 0 120n 0 121n {vdd})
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
