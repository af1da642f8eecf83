* ============================================================================
* comparator.sp    comparator core joined to its output logic
* ============================================================================
* The core and logic are leaf cells, so the decks .include this level.
.subckt comparator VDD VSS INP INN VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B

Xcore  VDD VSS INP INN VCMP VCML AZ AZ_B REL0 REL1 REL2 LATCH BCMP
+      DECISION_P DECISION_N comparator_core
Xlogic VDD VSS DECISION_P DECISION_N AZ CMP comparator_logic

.ends comparator
