pixel reset loop gain
* ============================================================================
* pixel_loop.sp    pixel reset loop gain and phase margin
* ============================================================================
.option num_threads=1
.include blocks/sample_hold.sp

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Vinj_src vinj_src 0 1.0
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- reset phase controls
Vhigh    l_high 0 {vdd}
Vlow     l_low  0 0
Xd_rst   l_high VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_high VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_sel   l_high VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_az_sh l_low  VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_high VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_low  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- two equal columns
* Both run in one AC analysis: the first with DIODE driven, the second with DIODE
* held and OUT excited through the load's gate. The pixels' grounds run through
* sense sources, which give M1's drain current.
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD PIXEL_VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Vsense   PIXEL_VSS 0 0
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Cw_vsh   VSH VSS 110f

Ibias2   VDD IBIAS2 2u
Rbias2   VDD IBIAS2 10meg
Xbias2   VDD VSS IBIAS2 BPIX2 BOTA2 BCMP2 bias
Xpixel2  VDD PIXEL_VSS2 DIODE2 VINJ COL2 RST CLAMP SEL VCLAMP BPIX2_AC pixel
Vsense2  PIXEL_VSS2 0 0
Xsh2     VDD VSS COL2 VCLAMP VSH2 VZ AZ_SH XFER HOLD BOTA2 sample_hold
Cw_vsh2  VSH2 VSS 110f

* ---------------------------------------------------------------- test sources
* DIODE is first left free for the closed-loop operating point, then held there.
Rforce   FORCE DIODE 1e15
Vforce   FORCE 0 dc 0.7 ac 1
Rforce2  FORCE2 DIODE2 1e15
Vforce2  FORCE2 0 dc 0.7 ac 0
Rbpix    BPIX2 BPIX2_AC 1
Ibpix    0 BPIX2_AC dc 0 ac 1u

.control
set num_threads=1
op
let diode_op = v(diode)
echo "diode_reset_v = $&diode_op"
alter @vforce[dc] = diode_op
alter @vforce2[dc] = diode_op
alter @rforce[resistance] = 1m
alter @rforce2[resistance] = 1m
ac dec 20 1k 1g

* return ratio of M1's transconductance
let h = v(xpixel.out)/v(diode)
let y_in = -i(vforce)/v(diode)
let y_m = i(vforce2)/v(xpixel2.out)
let gds_m1 = real(i(vsense2)[0]/v(xpixel2.out)[0])
let gm_m1 = real(i(vsense)[0] - gds_m1*v(xpixel.out)[0])/real(v(diode)[0])
let y_g = y_in - y_m + y_m*h
let y_out = (y_m - gm_m1)/h - y_m
let loop = gm_m1*y_m/(y_g*y_out + y_g*y_m + y_m*y_out)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
meas ac gain_low find loop_db at=1k
let pm = 180 + phase_unity
let f_mhz = f_unity/1e6
let gain_check = gm_m1/real(y_out[0])
echo "pm_deg = $&pm"
echo "f_unity_mhz = $&f_mhz"
echo "loop_gain_db = $&gain_low"
echo "pixel_gain = $&gain_check"
.endc
.end
