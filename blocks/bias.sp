* ============================================================================
* bias.sp    bias mirrors for pixel, OTA and comparator
* ============================================================================
.subckt bias VDD VSS IBIAS BPIX BOTA BCMP

* ---------------------------------------------------------------- reference
Xinput      IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA in, gm/ID 13 at 1 uA/um, L 2 (gmid_nfet_typical.csv)

* ---------------------------------------------------------------- PMOS lines
Xsink_ota   BOTA  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the reference
Xdiode_ota  BOTA  BOTA  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BOTA unit, gm/ID 12 at 0.5 uA/um, L 2 (gmid_pfet_slow_cold.csv)
Xsink_pix   BPIX  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of the reference
Xdiode_pix  BPIX  BPIX  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ BPIX unit, same density as BOTA

* ---------------------------------------------------------------- NMOS line
* BCMP gets its own diode so that the comparator tails do not load the IBIAS pin.
Xsource_cmp BCMP  BOTA  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of BOTA
Xdiode_cmp  BCMP  BCMP  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BCMP unit, 1 uA/um as the reference

.ends bias
