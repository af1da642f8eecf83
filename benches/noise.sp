pixel and S/H noise estimate
* ============================================================================
* noise.sp    ENC estimate from .noise and sampled kT/C
* ============================================================================
* ngspice has no periodic noise analysis, so this is an estimate: .noise of the
* pixel at readout and of the S/H in hold, from 1 kHz up, plus kT/C of the clamp
* and the auto-zero switches computed from the capacitances. The clamp-release
* and read samples of the pixel's noise are taken as uncorrelated, and no CDS
* suppression of the low-frequency noise is credited. ngspice gives the
* integrated output noise in volts.
.option num_threads=1
.param reset=0 hold=0
.include blocks/sample_hold.sp

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Vinj_src vinj_src 0 1.0
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- controls
* Readout: SEL on, reset and clamp off, S/H in auto-zero. Hold: S/H holds its output.
Vrst     l_rst   0 {reset*vdd}
Vsel     l_sel   0 {vdd}
Vaz_sh   l_az_sh 0 {(1-hold)*vdd}
Vhold    l_hold  0 {hold*vdd}
Vlow     l_low   0 0
Xd_rst   l_rst   VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_rst   VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_sel   l_sel   VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_az_sh l_az_sh VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_low   VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_hold  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Cw_vsh   VSH VSS 110f

* ---------------------------------------------------------------- DC for floating nodes
* 1 GH holds the floating nodes at their DC level and is open above 1 kHz.
* The pixel's DC loop is closed through 1 GH from OUT to DIODE, as in reset,
* so DIODE sits at its own reset level at every corner.
Ldiode   xpixel.out DIODE 1g
Lcol     VCLAMP COL 1g
Lsum     xsh.sum VSH 1g
Lref     xsh.ref VZ  1g
Iin      0 DIODE dc 0 ac 1

.control
set num_threads=1

* charge gain from DIODE to COL
ac lin 1 10k 10k
let gain = abs(v(col))*2*pi*10e3
set gain_q = "$&gain"

* pixel at readout, weighted by the CDS transfer 2(1 - cos(2 pi f T)), where T is
* 1.3 us from the clamp's release to the read
noise v(col) Iin dec 20 1k 1g
setplot previous
let weighted = onoise_spectrum^2*2*(1 - cos(2*pi*frequency*1.3e-6))
let points = length(frequency)
let upper = weighted[1,points-1]
let lower = weighted[0,points-2]
let step = frequency[1,points-1] - frequency[0,points-2]
let v2 = mean((upper + lower)/2*step)*(points - 1)
set pixel_v2 = "$&v2"

* S/H in hold
alterparam hold = 1
reset
noise v(vsh) Iin dec 20 1k 1g
let v2 = onoise_total^2
set hold_v2 = "$&v2"

* sampled kT/C: clamp island, summing node and replica
let q_e = 1.602e-19
let kt = 1.381e-23*(273.15 + @rz[temp])
let gain_q = $gain_q
let c_island = 200e-15 + 60e-15 + 18e-15
let c_sum = 170e-15
let c_ref = 173e-15
let c_f = 50e-15
let pixel_v2 = $pixel_v2
let hold_v2 = $hold_v2/4
let clamp_v2 = kt/c_island
let zero_v2 = (kt*c_sum/(c_f*c_f) + kt/c_ref*(c_sum/c_f)^2)/4
let total_v2 = pixel_v2 + hold_v2 + clamp_v2 + zero_v2
let enc = sqrt(total_v2)/gain_q/q_e
let enc_pixel = sqrt(pixel_v2)/gain_q/q_e
let enc_hold = sqrt(hold_v2)/gain_q/q_e
let enc_clamp = sqrt(clamp_v2)/gain_q/q_e
let enc_zero = sqrt(zero_v2)/gain_q/q_e
let col_mv = gain_q*100*q_e*1e3
echo "col_mv_per_100e = $&col_mv"
echo "enc_e = $&enc"
echo "enc_pixel_e = $&enc_pixel"
echo "enc_sh_hold_e = $&enc_hold"
echo "enc_clamp_e = $&enc_clamp"
echo "enc_autozero_e = $&enc_zero"
.endc
.end
