* The cells of bench ladder
* dac
.subckt dac VSS VZ
.ends
