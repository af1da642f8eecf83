* ============================================================================
* sar_view.sp    SAR logic in d_cosim, with its bridges
* ============================================================================
* The deck gives the model card sar_logic, because the library's path is
* only known there.
.subckt sar_view CLK RST_N START CMP TRIM3 TRIM2 TRIM1 TRIM0
+ SEL RST CLAMP AZ_SH XFER HOLD AZ REL0 REL1 REL2 LATCH
+ CODE3 CODE2 CODE1 CODE0 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 DOUT3 DOUT2 DOUT1 DOUT0 VALID
+ STEP_P4 STEP_P3 STEP_P2 STEP_P1 STEP_P0 STEP_N4 STEP_N3 STEP_N2 STEP_N1 STEP_N0

Ain [TRIM3 TRIM2 TRIM1 TRIM0 CMP START RST_N CLK]
+   [in7 in6 in5 in4 in3 in2 in1 in0] sar_input
* The first two outputs of the logic are its outputs_high, the rest outputs_low
Alogic [in7 in6 in5 in4 in3 in2 in1 in0]
+   [q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+    q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] sar_logic
Aout [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+    q24 q25 q26 q27 q28 q29 q30 q31 q32 q33]
+   [SEL RST CLAMP AZ_SH XFER HOLD AZ REL0 REL1 REL2 LATCH
+    CODE0 CODE1 CODE2 CODE3 TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3
+    DOUT0 DOUT1 DOUT2 DOUT3 VALID
+    STEP_P0 STEP_P1 STEP_P2 STEP_P3 STEP_P4
+    STEP_N0 STEP_N1 STEP_N2 STEP_N3 STEP_N4] sar_output
.model sar_input  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model sar_output dac_bridge out_low=0 out_high={vdd}
.ends sar_view
