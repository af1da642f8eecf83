* ============================================================================
* references.sp    top reference of the DAC's trim string
* ============================================================================
* VFS sets the DAC's LSB at trim 8 equal to the front end's VSH step per
* 100 e- at typical, so the tester's search lands near the centre of the trim
* range. The LSB scales with VFS less VZ (0.25 V), so a front-end step that
* moves by x % moves VFS less 0.25 V by x %.
.param vref_fs=1.395
