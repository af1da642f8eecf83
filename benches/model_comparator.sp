model comparator: preamplifier noise estimate from .noise and input capacitance
* ============================================================================
* model_comparator.sp    comparator noise and input capacitor for the model
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate: .noise of
* the core in its comparison phase (clamps open, latch off), integrated from
* 100 kHz, because the auto-zero of each row removes slower noise. The
* floating gates are held at their clamp levels through 1 GH, which is open
* above 1 kHz.
.option num_threads=1

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Xdiode    ibias    ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- comparison phase
Vaz       az       0   0
Vaz_b     az_b     0   {vdd}
Vrel      rel      0   {vdd}
Vlatch    latch    0   0

* ---------------------------------------------------------------- inputs: held VSH and the DAC's tap tree
Vsignal   held     0   dc 0.45 ac 1
Rsignal   held     inp 2k
Cw_inp    inp      0   10f
Vtap      tap      0   0.45
Xtap      tap      inn 0 sky130_fd_pr__res_high_po w=0.35 l=59 $ 60 kOhm tap tree
Ctap      inn      0   20f

* ---------------------------------------------------------------- core
Xcore vdd 0 inp inn vcmp vcml az az_b rel rel rel latch ibias decision_p decision_n
+     0 0 0 0 0 0 0 0 0 0 comparator_core
Lgate1_p  xcore.gate1_p vcmp 1g
Lgate1_n  xcore.gate1_n vcmp 1g
Lgate2_p  xcore.gate2_p vcmp 1g
Lgate2_n  xcore.gate2_n vcmp 1g
Llatch_p  xcore.latch_p vcml 1g
Llatch_n  xcore.latch_n vcml 1g

* ---------------------------------------------------------------- input capacitor probe
* One input capacitor's own size, driven alone, gives C_in at this corner.
Vprobe    probe    0   dc 0 ac 1
Xprobe    probe    0   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
ac lin 1 100k 100k
let gain = abs(v(xcore.latch_p) - v(xcore.latch_n))
let input_ff = abs(i(vprobe)) / (2 * pi * 100e3) * 1e15
set gain_value = "$&gain"
set input_value = "$&input_ff"

noise v(xcore.latch_p, xcore.latch_n) Vsignal dec 20 100k 10g
let output_mv = onoise_total * 1e3
let gain = $gain_value
let input_ff = $input_value
echo "preamplifier_gain = $&gain"
echo "output_noise_mv = $&output_mv"
echo "input_ff = $&input_ff"
.endc
.end
