front-end headroom at slow_cold
* ============================================================================
* headroom.sp    saturation margins of the amplifier devices
* ============================================================================
.option num_threads=1
.include blocks/sample_hold.sp

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Vinj_src vinj_src 0 1.0
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- controls
* Pixel in reset and S/H in auto-zero: OUT sits at its lowest level and VSH at VZ,
* where the OTA's NMOS stack has the least room.
Vhigh    l_high 0 {vdd}
Vlow     l_low  0 0
Xd_rst   l_high VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_high VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_sel   l_high VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_az_sh l_high VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_low  VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_low  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Cw_vsh   VSH VSS 110f

.control
set num_threads=1
op
let margin = vector(12)
let margin[0]  = @m.xpixel.xinput.msky130_fd_pr__nfet_01v8[vds] - @m.xpixel.xinput.msky130_fd_pr__nfet_01v8[vdsat]
let margin[1]  = @m.xpixel.xload.msky130_fd_pr__pfet_01v8[vds] - @m.xpixel.xload.msky130_fd_pr__pfet_01v8[vdsat]
let margin[2]  = @m.xsh.xamp.xtail.msky130_fd_pr__pfet_01v8[vds] - @m.xsh.xamp.xtail.msky130_fd_pr__pfet_01v8[vdsat]
let margin[3]  = @m.xsh.xamp.xinput_n.msky130_fd_pr__pfet_01v8[vds] - @m.xsh.xamp.xinput_n.msky130_fd_pr__pfet_01v8[vdsat]
let margin[4]  = @m.xsh.xamp.xinput_p.msky130_fd_pr__pfet_01v8[vds] - @m.xsh.xamp.xinput_p.msky130_fd_pr__pfet_01v8[vdsat]
let margin[5]  = @m.xsh.xamp.xsink_o.msky130_fd_pr__nfet_01v8[vds] - @m.xsh.xamp.xsink_o.msky130_fd_pr__nfet_01v8[vdsat]
let margin[6]  = @m.xsh.xamp.xsink_d.msky130_fd_pr__nfet_01v8[vds] - @m.xsh.xamp.xsink_d.msky130_fd_pr__nfet_01v8[vdsat]
let margin[7]  = @m.xsh.xamp.xcasc_n_o.msky130_fd_pr__nfet_01v8[vds] - @m.xsh.xamp.xcasc_n_o.msky130_fd_pr__nfet_01v8[vdsat]
let margin[8]  = @m.xsh.xamp.xcasc_n_d.msky130_fd_pr__nfet_01v8[vds] - @m.xsh.xamp.xcasc_n_d.msky130_fd_pr__nfet_01v8[vdsat]
let margin[9]  = @m.xsh.xamp.xmirror_o.msky130_fd_pr__pfet_01v8[vds] - @m.xsh.xamp.xmirror_o.msky130_fd_pr__pfet_01v8[vdsat]
let margin[10] = @m.xsh.xamp.xmirror_d.msky130_fd_pr__pfet_01v8[vds] - @m.xsh.xamp.xmirror_d.msky130_fd_pr__pfet_01v8[vdsat]
let margin[11] = @m.xsh.xamp.xcasc_p_o.msky130_fd_pr__pfet_01v8[vds] - @m.xsh.xamp.xcasc_p_o.msky130_fd_pr__pfet_01v8[vdsat]
let margin = 1000*margin
print margin
let margin_min = vecmin(margin)
let out_v = v(xpixel.out)
let vsh_v = v(vsh)
echo "margin_min_mv = $&margin_min"
echo "pixel_out_v = $&out_v"
echo "vsh_v = $&vsh_v"
.endc
.end
