* ============================================================================
* references.sp    reference levels at the column's pins
* ============================================================================
* VFS sets the DAC's LSB at trim 8 equal to the front end's VSH step per
* 100 e- at typical, so the tester's search lands near the centre of the trim
* range. The LSB scales with VFS less VZ, so a front-end step that moves by
* x % moves VFS less VZ by x %.
.param vref_z     = 0.25
.param vref_clamp = 0.30
.param vref_cmp   = 1.2
.param vref_cml   = 1.3
.param vref_fs    = 1.395
