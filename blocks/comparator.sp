* ============================================================================
* comparator.sp    comparator core joined to its output logic
* ============================================================================
* The core and logic are leaf cells, so the decks .include this level.
.subckt comparator VDD VSS INP INN VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B
+ STEP_P4 STEP_P3 STEP_P2 STEP_P1 STEP_P0 STEP_N4 STEP_N3 STEP_N2 STEP_N1 STEP_N0

Xcore  VDD VSS INP INN VCMP VCML AZ AZ_B REL0 REL1 REL2 LATCH BCMP
+      DECISION_P DECISION_N STEP_P4 STEP_P3 STEP_P2 STEP_P1 STEP_P0
+      STEP_N4 STEP_N3 STEP_N2 STEP_N1 STEP_N0 comparator_core
Xlogic VDD VSS DECISION_P DECISION_N REL2 CMP comparator_logic

.ends comparator
