* ============================================================================
* comparator_logic.sp    latch buffers, SR latch, output inverter
* ============================================================================

.subckt comparator_logic VDD VSS DECISION_P DECISION_N REL2 CMP

* ---------------------------------------------------------------- latch output buffers
Xbuffer_p_n set_p DECISION_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter 0.42/0.84 (delay_typical.csv)
Xbuffer_p_p set_p DECISION_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xbuffer_n_n set_n DECISION_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbuffer_n_p set_n DECISION_P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- SR latch
Xnor_n_na state_n set_p   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR2, pull-up 3x for the series pair (delay_slow_cold.csv)
Xnor_n_nb state_n state_p VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnor_n_pa series_n set_p  VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xnor_n_pb state_n state_p series_n VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xnor_p_na state_p set_n   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnor_p_nb state_p state_n VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnor_p_pa series_p set_n  VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
Xnor_p_pb state_p state_n series_p VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* The SR latch is cleared while the latch-input clamps are closed, so it never
* rests in its metastable point (and its crowbar current) after power-up. AZ
* can't clear it, because the offset search decides while AZ is high.
Xclear_inv_n clear   REL2    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter 0.42/0.84 (delay_typical.csv)
Xclear_inv_p clear   REL2    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xclear    state_p clear   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ overpowers the 1.26 um series pull-up

* ---------------------------------------------------------------- output inverter
Xout_n CMP state_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter 0.42/0.84 (delay_slow_cold.csv)
Xout_p CMP state_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- wire loads
* Estimated: the decision lines run from the drawn core to these gates.
Cw_decision_p DECISION_P VSS 2f
Cw_decision_n DECISION_N VSS 2f
Cw_set_p      set_p      VSS 1f
Cw_set_n      set_n      VSS 1f
Cw_state_p    state_p    VSS 1f
Cw_state_n    state_n    VSS 1f
Cw_cmp        CMP        VSS 1f

.ends comparator_logic
