* ============================================================================
* pins.sp    supply, bias current and reference pins of the column
* ============================================================================
.include "$ROOT/benches/references.sp"

* ----------------------------------------------------------------- supply
Vdd   vdd      0 {vdd}
Vss   vss      0 0

* ----------------------------------------------------------------- bias current
Ibias vdd ibias 2u
Rbias vdd ibias 10meg

* ----------------------------------------------------------------- references
* Reference buffers of the chip: 1 kOhm output with 10 pF at the pin
Vz    vz_src   0 {vref_z}
Rz    vz_src   vz     1k
Cz    vz       0      10p
Vcl   vcl_src  0 {vref_clamp}
Rcl   vcl_src  vclamp 1k
Ccl   vclamp   0      10p
Vcmp  vcmp_src 0 {vref_cmp}
Rcmp  vcmp_src vcmp   1k
Ccmp  vcmp     0      10p
Vcml  vcml_src 0 {vref_cml}
Rcml  vcml_src vcml   1k
Ccml  vcml     0      10p
Vfs   vfs_src  0 {vref_fs}
Rfs   vfs_src  vfs    1k
Cfs   vfs      0      10p
