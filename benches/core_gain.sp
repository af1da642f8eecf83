dulsar core_gain: preamplifier gain of the comparator core after auto-zero
* ============================================================================
* core_gain.sp    preamplifier gain from the core's inputs to the latch
* ============================================================================
.option num_threads=1
.option reltol=1e-4
.include "$ROOT/blocks/comparator_logic.sp"

.param vinp = 0.45
.param step = 0.002

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- controls, the logic's row timing
* Clamps release at 400, 450 and 500 ns, AZ falls at 550 ns, the latch stays
* in reset, so the preamplifier alone carries the input to the latch's gates.
Vaz       az_src   0 pwl(0 {vdd} 550n {vdd} 550.5n 0)
Vazb      azb_src  0 pwl(0 0 550n 0 550.5n {vdd})
Vrel0     rel0_src 0 pwl(0 0 400n 0 400.5n {vdd})
Vrel1     rel1_src 0 pwl(0 0 450n 0 450.5n {vdd})
Vrel2     rel2_src 0 pwl(0 0 500n 0 500.5n {vdd})
Raz       az_src   az   50
Razb      azb_src  az_b 50
Rrel0     rel0_src rel0 50
Rrel1     rel1_src rel1 50
Rrel2     rel2_src rel2 50
Vlatch    latch    0 0

* ---------------------------------------------------------------- held signal and DAC tap
* INP is the held sample, INN a DAC tap through the tree's 60 kOhm. The tap
* steps down by 2 mV at 700 ns, so INP ends 2 mV above it.
Vsignal   held     0    {vinp}
Rsignal   held     inp  2k
Csignal   inp      0    100f
Vtap      tap      0    pwl(0 {vinp} 700n {vinp} 701n {vinp - step})
Rtap      tap      inn  60k
Ctap      inn      0    20f

* ---------------------------------------------------------------- core and its load
* The offset steps stay at rest, so the gain is the one the first search step sees.
Xdut  vdd 0 inp inn vcmp vcml az az_b rel0 rel1 rel2 latch ibias decision_p decision_n
+     0 0 0 0 0 0 0 0 0 0 comparator_core
Xload vdd 0 decision_p decision_n rel2 cmp comparator_logic

.control
set num_threads=1
save v(tap)
+ v(xdut.gate1_p) v(xdut.gate1_n) v(xdut.out1_p) v(xdut.out1_n) v(xdut.gate2_p) v(xdut.gate2_n)
+ v(xdut.out2_p) v(xdut.out2_n) v(xdut.latch_p) v(xdut.latch_n)
tran 0.5n 1000n

* ---------------------------------------------------------------- differential steps
* Each node pair's change from before the tap step to the end of the run
meas tran tap_before find v(tap) at=690n
meas tran tap_after  find v(tap) at=1000n
let input = tap_before - tap_after
meas tran gate1_p_before find v(xdut.gate1_p) at=690n
meas tran gate1_p_after find v(xdut.gate1_p) at=1000n
meas tran gate1_n_before find v(xdut.gate1_n) at=690n
meas tran gate1_n_after find v(xdut.gate1_n) at=1000n
let step_gate1 = (gate1_p_after - gate1_n_after) - (gate1_p_before - gate1_n_before)
meas tran out1_p_before find v(xdut.out1_p) at=690n
meas tran out1_p_after find v(xdut.out1_p) at=1000n
meas tran out1_n_before find v(xdut.out1_n) at=690n
meas tran out1_n_after find v(xdut.out1_n) at=1000n
let step_out1 = (out1_p_after - out1_n_after) - (out1_p_before - out1_n_before)
meas tran gate2_p_before find v(xdut.gate2_p) at=690n
meas tran gate2_p_after find v(xdut.gate2_p) at=1000n
meas tran gate2_n_before find v(xdut.gate2_n) at=690n
meas tran gate2_n_after find v(xdut.gate2_n) at=1000n
let step_gate2 = (gate2_p_after - gate2_n_after) - (gate2_p_before - gate2_n_before)
meas tran out2_p_before find v(xdut.out2_p) at=690n
meas tran out2_p_after find v(xdut.out2_p) at=1000n
meas tran out2_n_before find v(xdut.out2_n) at=690n
meas tran out2_n_after find v(xdut.out2_n) at=1000n
let step_out2 = (out2_p_after - out2_n_after) - (out2_p_before - out2_n_before)
meas tran latch_p_before find v(xdut.latch_p) at=690n
meas tran latch_p_after find v(xdut.latch_p) at=1000n
meas tran latch_n_before find v(xdut.latch_n) at=690n
meas tran latch_n_after find v(xdut.latch_n) at=1000n
let step_latch = (latch_p_after - latch_n_after) - (latch_p_before - latch_n_before)

* ---------------------------------------------------------------- gain, and each step of it
let gain = step_latch / input
let coupling_input = step_gate1 / input
let stage1 = step_out1 / step_gate1
let coupling1 = step_gate2 / step_out1
let stage2 = step_out2 / step_gate2
let coupling2 = step_latch / step_out2
echo "gain = $&gain"
echo "coupling_input = $&coupling_input"
echo "stage1_gain = $&stage1"
echo "coupling1 = $&coupling1"
echo "stage2_gain = $&stage2"
echo "coupling2 = $&coupling2"
.endc
.end
