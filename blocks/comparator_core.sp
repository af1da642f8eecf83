* ============================================================================
* comparator_core.sp    preamplifier with offset storage, StrongARM latch
* ============================================================================
* The core is drawn (layout/comparator_core.py) and simulated from its
* extraction, so it carries no estimated wire loads.

.subckt comparator_core VDD VSS INP INN VCMP VCML AZ AZ_B REL0 REL1 REL2 LATCH BCMP
+ DECISION_P DECISION_N STEP_P4 STEP_P3 STEP_P2 STEP_P1 STEP_P0 STEP_N4 STEP_N3 STEP_N2 STEP_N1 STEP_N0

* ---------------------------------------------------------------- input capacitors
* Bottom plates face the driven side, top plates the floating gates.
Xinput_switch_p plate_n AZ   INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 22 kOhm at 0.7 V (switch_slow_cold.csv)
Xinput_switch_n plate_n AZ_B INN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same, 3 ns with 60 kOhm of tap
Xinput_cap_p    gate1_p INP     sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
Xinput_cap_n    gate1_n plate_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* ---------------------------------------------------------------- input clamps
* PMOS clamps at VCMP, because at slow_cold no NMOS conducts above 0.9 V.
* REL0, REL1 and REL2 must rise in that order and all before AZ falls, so
* that each release is stored by the next stage with its input at zero.
Xclamp1_p gate1_p REL0 VCMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 37 kOhm at 1.2 V (switch_slow_cold.csv)
Xclamp1_n gate1_n REL0 VCMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to clamp1_p

* ---------------------------------------------------------------- stage 1
Xtail1_1    tail1   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six BCMP units for 12 uA, unit width for mirror accuracy
Xtail1_2    tail1   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail1_3    tail1   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail1_4    tail1   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail1_5    tail1   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail1_6    tail1   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput1_p   out1_n  gate1_p tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 17 at 1.5 uA/um, L 0.5 (gmid_nfet_typical.csv)
Xinput1_n   out1_p  gate1_n tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to input1_p
Xload1_p    VDD out1_p VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm, 0.72 V drop at 6 uA, gain 12
Xload1_n    VDD out1_n VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ matched to load1_p

* ---------------------------------------------------------------- stage 1 swing limit
* A saturated stage moves each output by its whole 0.72 V drop, which the
* coupling capacitor carries above VDD on top of the clamp level. The diodes
* hold the outputs within 0.25 to 0.45 V of their rest, and are still off at
* a 4.5-sigma stored offset (0.25 V across them).
Xlimit1_p   out1_p  out1_p  out1_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair unit
Xlimit1_n   out1_n  out1_n  out1_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- stage 1 offset storage
Xstore1_p gate2_p out1_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
Xstore1_n gate2_n out1_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
Xclamp2_p gate2_p REL1 VCMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 37 kOhm at 1.2 V (switch_slow_cold.csv)
Xclamp2_n gate2_n REL1 VCMP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to clamp2_p

* ---------------------------------------------------------------- stage 2
Xtail2_1    tail2   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six BCMP units for 12 uA, unit width for mirror accuracy
Xtail2_2    tail2   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2_3    tail2   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2_4    tail2   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2_5    tail2   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2_6    tail2   BCMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinput2_p   out2_n  gate2_p tail2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 17 at 1.5 uA/um, L 0.5 (gmid_nfet_typical.csv)
Xinput2_n   out2_p  gate2_n tail2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to input2_p
Xload2_p    VDD out2_p VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm, 0.72 V drop at 6 uA, gain 12
Xload2_n    VDD out2_n VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ matched to load2_p

* ---------------------------------------------------------------- stage 2 swing limit and kickback
* The latch's reset edge kicks its input gate, and through C2 the light
* output node, by 0.4 V. The 50 fF capacitors take that charge.
Xlimit2_p   out2_p  out2_p  out2_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
Xlimit2_n   out2_n  out2_n  out2_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkickback_p out2_p  VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, input capacitor unit
Xkickback_n out2_n  VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF

* ---------------------------------------------------------------- stage 2 offset storage
Xstore2_p latch_p out2_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
Xstore2_n latch_n out2_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
Xclamp3_p latch_p REL2 VCML VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 23 kOhm at 1.3 V (switch_slow_cold.csv)
Xclamp3_n latch_n REL2 VCML VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to clamp3_p

* ---------------------------------------------------------------- latch offset steps
* MOS capacitors on the floating latch inputs. A step line rising from VSS to
* VDD empties the channel and lifts its gate by about 5 mV a unit (W 0.5,
* L 0.15). The logic searches the latch's offset after REL2 with AZ still
* high, in steps of 8, 4, 2, 1 and 1 units. Keep the source and drain at or
* below the gate when idle, because that is where the channel forms.
Xstep_p4 STEP_P4 latch_p STEP_P4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units, 40 mV at slow_cold, so 16 units span 4.5 sigma of the latch
Xstep_p3 STEP_P3 latch_p STEP_P3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units
Xstep_p2 STEP_P2 latch_p STEP_P2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
Xstep_p1 STEP_P1 latch_p STEP_P1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit
Xstep_p0 STEP_P0 latch_p STEP_P0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit, the last step repeats the one before
Xstep_n4 STEP_N4 latch_n STEP_N4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to step_p4
Xstep_n3 STEP_N3 latch_n STEP_N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstep_n2 STEP_N2 latch_n STEP_N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstep_n1 STEP_N1 latch_n STEP_N1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstep_n0 STEP_N0 latch_n STEP_N0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- StrongARM latch
Xlatch_tail    common     LATCH      VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong tail, resolve time
Xlatch_input_p drain_p    latch_p    common VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.3 for matching, 5 fF of gate
Xlatch_input_n drain_n    latch_n    common VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to latch_input_p
Xcross_nmos_p  DECISION_N DECISION_P drain_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.15 for regeneration, ft 32 GHz (gmid_nfet_slow_cold.csv)
Xcross_nmos_n  DECISION_P DECISION_N drain_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_pmos_p  DECISION_N DECISION_P VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.15, ft 6 GHz (gmid_pfet_slow_cold.csv)
Xcross_pmos_n  DECISION_P DECISION_N VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_out_p   DECISION_N LATCH      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ precharge in 50 ns, 10 kOhm at VDD (switch_slow_cold.csv)
Xreset_out_n   DECISION_P LATCH      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xreset_drain_p drain_p    LATCH      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xreset_drain_n drain_n    LATCH      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends comparator_core
