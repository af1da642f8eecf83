* ============================================================================
* ota.sp    folded-cascode OTA, PMOS input at VZ
* ============================================================================
.subckt ota VDD VSS INP INN OUT BOTA

* ---------------------------------------------------------------- input pair
Xtail      TAIL    BOTA   VDD    VDD  sky130_fd_pr__pfet_01v8 w=12 l=2  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 uA, three BOTA units
Xinput_n   FOLD_O  INN    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 17 at 0.38 uA/um, L 0.5 (gmid_pfet_slow_cold.csv)
Xinput_p   FOLD_D  INP    TAIL   TAIL sky130_fd_pr__pfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to input_n

* ---------------------------------------------------------------- folding sinks
Xsink_o    FOLD_O  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA, gm/ID 20 at 0.25 uA/um for a low vdsat, L 2 (gmid_nfet_typical.csv)
Xsink_d    FOLD_D  VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to sink_o

* ---------------------------------------------------------------- NMOS cascodes
Xcasc_n_o  OUT     VCN    FOLD_O VSS  sky130_fd_pr__nfet_01v8 w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, gm/ID 22 at 0.25 uA/um, vdsat 0.05 V (gmid_nfet_typical.csv)
Xcasc_n_d  MIRROR  VCN    FOLD_D VSS  sky130_fd_pr__nfet_01v8 w=4  l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to casc_n_o

* ---------------------------------------------------------------- PMOS mirror load
* The output cascode's gate sits at VSS. The PMOS threshold (1.1 V at
* slow_cold) leaves mirror_o 0.3 V or more at every corner. The diode side has
* no cascode: one with its gate at VSS ran out of saturation wherever the
* supply exceeds about twice the PMOS gate voltage (121 mV at fast_hot). The
* systematic offset of the unequal drains is stored on Cf with the rest.
Xmirror_o  TOP_O   MIRROR VDD    VDD  sky130_fd_pr__pfet_01v8 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, gm/ID 15 at 0.5 uA/um, small gate for a mirror pole near 150 MHz (gmid_pfet_typical.csv)
Xmirror_d  MIRROR  MIRROR VDD    VDD  sky130_fd_pr__pfet_01v8 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to mirror_o
Xcasc_p_o  OUT     VSS    TOP_O  VDD  sky130_fd_pr__pfet_01v8 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- cascode bias
* VCN sits one resistor drop above the sink gate, so the sinks keep about 0.15 V.
Xbias_p    VCN     BOTA   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4  l=2  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, one BOTA unit
Xbias_r    VCN     VBN    VSS    sky130_fd_pr__res_high_po w=0.35 l=75 $ 75 kOhm, 0.15 V at 2 uA
Xbias_n    VBN     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8 w=8  l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink reference, same density as the sinks

.ends ota
