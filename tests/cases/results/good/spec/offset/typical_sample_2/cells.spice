* The cells of bench offset
* comparator_core, extracted by Magic
.subckt comparator_core VDD VSS
.ends
