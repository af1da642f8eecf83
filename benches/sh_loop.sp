S/H OTA loop gain
* ============================================================================
* sh_loop.sp    S/H OTA loop gain in auto-zero, transfer and hold
* ============================================================================
.option num_threads=1
.include blocks/comparator.sp
.param az_sh=1 xfer=0 hold=0 az=1 release=0

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Vdac_src vdac_src 0 0.40
Rdac     vdac_src VDAC 60k
Cdac     VDAC 0 10f

* ---------------------------------------------------------------- phase controls
Vaz_sh   l_az_sh   0 {az_sh*vdd}
Vxfer    l_xfer    0 {xfer*vdd}
Vhold    l_hold    0 {hold*vdd}
Vaz      l_az      0 {az*vdd}
Vrelease l_release 0 {release*vdd}
Vlatch   l_latch   0 0
Xd_az_sh l_az_sh   VSS VSS VDD VDD AZ_SH   sky130_fd_sc_hd__buf_2
Xd_xfer  l_xfer    VSS VSS VDD VDD XFER    sky130_fd_sc_hd__buf_2
Xd_hold  l_hold    VSS VSS VDD VDD HOLD    sky130_fd_sc_hd__buf_2
Xd_az    l_az      VSS VSS VDD VDD AZ      sky130_fd_sc_hd__buf_2
Xi_az    l_az      VSS VSS VDD VDD AZ_B    sky130_fd_sc_hd__inv_2
Xd_rel   l_release VSS VSS VDD VDD RELEASE sky130_fd_sc_hd__buf_2
Xd_latch l_latch   VSS VSS VDD VDD LATCH   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- bias and comparator load
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xcmp     VDD VSS VSH_CMP VDAC VCMP VCML CMP AZ RELEASE RELEASE RELEASE LATCH BCMP AZ_B
+        VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS comparator
Rvsh     VSH VSH_CMP 20
Cw_vsh   VSH_CMP VSS 10f

* ---------------------------------------------------------------- S/H network around the OTA
* Same devices as sample_hold.sp, drawn out here so that the loop can be opened
* at the OTA's inverting input. COL is the clamped pixel, 3 kOhm to VCLAMP.
Rcol         COL VCLAMP 3k
Cw_col       COL VSS 60f
Xfilter      COL      COL_SLOW  VSS sky130_fd_pr__res_high_po w=0.35 l=92
Xsample      COL_LATE AZ_SH     PLATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsample_late COL_SLOW AZ_LATE   COL_LATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdelay_late  AZ_SH    AZ_LATE   VSS sky130_fd_pr__res_high_po w=0.35 l=92
Xslow_late   AZ_LATE  VSS       sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xplate_xfer  VCLAMP   XFER_LATE PLATE VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xplate_hold  VCLAMP   HOLD      PLATE VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdelay_xfer  XFER     XFER_LATE VSS sky130_fd_pr__res_high_po w=0.35 l=92
Xslow_xfer   XFER_LATE VSS      sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xsample_a    SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xsample_b    SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xfeedback    SUM FEEDBACK sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xfeedback_zero VZ  AZ_ZERO   FEEDBACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfeedback_xfer VSH XFER_LATE FEEDBACK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfeedback_hold VSH HOLD      FEEDBACK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzero        VSH AZ_ZERO SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xzero_ref    VZ  AZ_ZERO REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdelay_zero  AZ_SH    AZ_ZERO   VSS sky130_fd_pr__res_high_po w=0.35 l=92
Xslow_zero   AZ_ZERO  VSS       sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xfast_zero   AZ_ZERO  AZ_ZERO   AZ_SH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xreplica_a   REF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xreplica_b   REF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xreplica_c   REF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Cw_plate     PLATE VSS 8f
Cw_sum       SUM   VSS 3f
Cw_ref       REF   VSS 3f
Cw_feedback  FEEDBACK VSS 5f
Cw_out       VSH   VSS 3f

* ---------------------------------------------------------------- loop break
* The OTA's inverting input is driven through 1 F and fed back through 1 GH, so
* the DC point is the closed loop's. A second OTA puts its input capacitance on
* SUM. The floating SUM of transfer and hold gets its DC through 10 GOhm to VSH,
* which leaves the loop gain above 10 kHz untouched.
Xamp     VDD VSS REF INN_TEST VSH BOTA ota
Lbreak   SUM INN_TEST 1g
Cinject  INJECT INN_TEST 1
Vinject  INJECT 0 dc 0 ac 1
Xdummy   VDD VSS VZ  SUM DUMMY_OUT BOTA ota
Vdummy   DUMMY_OUT 0 0.25
Rdc      SUM VSH 10g
Rdc_ref  REF VZ  10g

.control
set num_threads=1

* auto-zero
alterparam az_sh=1
alterparam xfer=0
alterparam hold=0
alterparam az=1
alterparam release=0
reset
ac dec 40 10k 10g
let loop = -v(sum)/v(inn_test)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac f_autozero when loop_db=0 fall=1
meas ac phase_autozero find loop_deg at=f_autozero
meas ac gain_autozero find loop_db at=10k
let pm_autozero = 180 + phase_autozero
let f_autozero_mhz = f_autozero/1e6
echo "pm_autozero_deg = $&pm_autozero"
set pm_first = $&pm_autozero
echo "f_unity_autozero_mhz = $&f_autozero_mhz"
echo "loop_gain_autozero_db = $&gain_autozero"

* transfer
alterparam az_sh=0
alterparam xfer=1
reset
ac dec 40 10k 10g
let loop = -v(sum)/v(inn_test)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac f_transfer when loop_db=0 fall=1
meas ac phase_transfer find loop_deg at=f_transfer
meas ac gain_transfer find loop_db at=10k
let pm_transfer = 180 + phase_transfer
let f_transfer_mhz = f_transfer/1e6
echo "pm_transfer_deg = $&pm_transfer"
set pm_second = $&pm_transfer
echo "f_unity_transfer_mhz = $&f_transfer_mhz"
echo "loop_gain_transfer_db = $&gain_transfer"

* hold, comparator clamps released
alterparam xfer=0
alterparam hold=1
alterparam az=0
alterparam release=1
reset
ac dec 40 10k 10g
let loop = -v(sum)/v(inn_test)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac f_hold when loop_db=0 fall=1
meas ac phase_hold find loop_deg at=f_hold
meas ac gain_hold find loop_db at=10k
let pm_hold = 180 + phase_hold
let f_hold_mhz = f_hold/1e6
echo "pm_hold_deg = $&pm_hold"
echo "f_unity_hold_mhz = $&f_hold_mhz"
echo "loop_gain_hold_db = $&gain_hold"

let pm_min = pm_hold
if $pm_first < pm_min
  let pm_min = $pm_first
end
if $pm_second < pm_min
  let pm_min = $pm_second
end
echo "pm_deg = $&pm_min"
.endc
.end
