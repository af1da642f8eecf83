* The cells of bench sh_loop
* comparator_core, extracted by Magic
.subckt comparator_core VDD VSS
.ends
* ota
.subckt ota VDD VSS
.ends
