front-end transfer over the conversion range
* ============================================================================
* linearity.sp    VSH against charge off the code centres
* ============================================================================
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
.param qe=1.602177e-19 cinj=2.645f vinj0=1.0
.include blocks/sample_hold.sp
.include blocks/comparator.sp

* ---------------------------------------------------------------- supplies and references
.include "$ROOT/benches/pins.sp"
Vdac_src vdac_src 0 0.25
Rdac     vdac_src VDAC 60k
Cw_dac   VDAC 0 10f

* ---------------------------------------------------------------- row timing of the SAR logic, 1.6 us a row
Vsel     l_sel   0 pulse(0 {vdd} 0    1n 1n 599n  1.6u)
Vrst     l_rst   0 pulse(0 {vdd} 200n 1n 1n 99n   1.6u)
Vclamp   l_clamp 0 pulse(0 {vdd} 200n 1n 1n 299n  1.6u)
Vaz_sh   l_az_sh 0 pulse(0 {vdd} 0    1n 1n 199n  1.6u)
Vxfer    l_xfer  0 pulse(0 {vdd} 200n 1n 1n 199n  1.6u)
Vhold    l_hold  0 pulse(0 {vdd} 400n 1n 1n 1199n 1.6u)
Vaz      l_az    0 pulse({vdd} 0 550n 1n 1n 499n  1.6u)
Vrel0    l_rel0  0 pulse(0 {vdd} 400n 1n 1n 599n  1.6u)
Vrel1    l_rel1  0 pulse(0 {vdd} 450n 1n 1n 599n  1.6u)
Vrel2    l_rel2  0 pulse(0 {vdd} 500n 1n 1n 499n  1.6u)
Vlatch   l_latch 0 0
Xd_sel   l_sel   VSS VSS VDD VDD SEL   sky130_fd_sc_hd__buf_2
Xd_rst   l_rst   VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
Xd_clamp l_clamp VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_2
Xd_az_sh l_az_sh VSS VSS VDD VDD AZ_SH sky130_fd_sc_hd__buf_2
Xd_xfer  l_xfer  VSS VSS VDD VDD XFER  sky130_fd_sc_hd__buf_2
Xd_hold  l_hold  VSS VSS VDD VDD HOLD  sky130_fd_sc_hd__buf_2
Xd_az    l_az    VSS VSS VDD VDD AZ    sky130_fd_sc_hd__buf_2
Xi_az    l_az    VSS VSS VDD VDD AZ_B  sky130_fd_sc_hd__inv_2
Xd_rel0  l_rel0  VSS VSS VDD VDD REL0  sky130_fd_sc_hd__buf_2
Xd_rel1  l_rel1  VSS VSS VDD VDD REL1  sky130_fd_sc_hd__buf_2
Xd_rel2  l_rel2  VSS VSS VDD VDD REL2  sky130_fd_sc_hd__buf_2
Xd_latch l_latch VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- injection
* A first short run measures Cinj from an equal kit capacitor, so that the charges
* are the ones named at every corner. Charge k arrives in cycle 10 of row 3 + 2k
* and is read in row 4 + 2k. Each step is taken back at 240 ns of its reading row,
* while RST is high, and an empty row follows each reading.
Vcal_src vcal_src 0 pwl(0 1.0 100n 1.0 101n 0.9)
Xcal_cap vcal_src 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Vinj_src vinj_src 0 pwl(
+ 0      {vinj0}
+ 5.800u {vinj0} 5.810u {vinj0-10*qe/cinj} 6.640u {vinj0-10*qe/cinj} 6.660u {vinj0}
+ 9.000u {vinj0} 9.010u {vinj0-30*qe/cinj} 9.840u {vinj0-30*qe/cinj} 9.860u {vinj0}
+ 12.200u {vinj0} 12.210u {vinj0-70*qe/cinj} 13.040u {vinj0-70*qe/cinj} 13.060u {vinj0}
+ 15.400u {vinj0} 15.410u {vinj0-130*qe/cinj} 16.240u {vinj0-130*qe/cinj} 16.260u {vinj0}
+ 18.600u {vinj0} 18.610u {vinj0-260*qe/cinj} 19.440u {vinj0-260*qe/cinj} 19.460u {vinj0}
+ 21.800u {vinj0} 21.810u {vinj0-510*qe/cinj} 22.640u {vinj0-510*qe/cinj} 22.660u {vinj0}
+ 25.000u {vinj0} 25.010u {vinj0-770*qe/cinj} 25.840u {vinj0-770*qe/cinj} 25.860u {vinj0}
+ 28.200u {vinj0} 28.210u {vinj0-1030*qe/cinj} 29.040u {vinj0-1030*qe/cinj} 29.060u {vinj0}
+ 31.400u {vinj0} 31.410u {vinj0-1290*qe/cinj} 32.240u {vinj0-1290*qe/cinj} 32.260u {vinj0}
+ 34.600u {vinj0} 34.610u {vinj0-1590*qe/cinj} 35.440u {vinj0-1590*qe/cinj} 35.460u {vinj0})
Rinj     vinj_src VINJ 1k
Vref_src vref_src 0 pwl(
+ 0      {vinj0}
+ 5.800u {vinj0} 5.810u {vinj0-10*qe/cinj} 6.640u {vinj0-10*qe/cinj} 6.660u {vinj0}
+ 9.000u {vinj0} 9.010u {vinj0-30*qe/cinj} 9.840u {vinj0-30*qe/cinj} 9.860u {vinj0}
+ 12.200u {vinj0} 12.210u {vinj0-70*qe/cinj} 13.040u {vinj0-70*qe/cinj} 13.060u {vinj0}
+ 15.400u {vinj0} 15.410u {vinj0-130*qe/cinj} 16.240u {vinj0-130*qe/cinj} 16.260u {vinj0}
+ 18.600u {vinj0} 18.610u {vinj0-260*qe/cinj} 19.440u {vinj0-260*qe/cinj} 19.460u {vinj0}
+ 21.800u {vinj0} 21.810u {vinj0-510*qe/cinj} 22.640u {vinj0-510*qe/cinj} 22.660u {vinj0}
+ 25.000u {vinj0} 25.010u {vinj0-770*qe/cinj} 25.840u {vinj0-770*qe/cinj} 25.860u {vinj0}
+ 28.200u {vinj0} 28.210u {vinj0-1030*qe/cinj} 29.040u {vinj0-1030*qe/cinj} 29.060u {vinj0}
+ 31.400u {vinj0} 31.410u {vinj0-1290*qe/cinj} 32.240u {vinj0-1290*qe/cinj} 32.260u {vinj0}
+ 34.600u {vinj0} 34.610u {vinj0-1590*qe/cinj} 35.440u {vinj0-1590*qe/cinj} 35.460u {vinj0})
Xref_cap vref_src 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Xcmp     VDD VSS VSH_CMP VDAC VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B
+        VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS comparator
Rvsh     VSH VSH_CMP 20
Cw_vsh   VSH_CMP VSS 10f

* DIODE floats in the first operating point
.ic v(diode)=0.78

.control
set num_threads=1

* ---------------------------------------------------------------- injection capacitance
save i(vcal_src)
tran 0.5n 300n
meas tran q_cal integ i(vcal_src) from=90n to=290n
let c_cal = abs(q_cal)/0.1
if c_cal < 1f
  echo "error: no calibration charge"
  quit 1
end
alterparam cinj = $&c_cal
reset

* ---------------------------------------------------------------- transfer
save v(vsh) i(vref_src)
tran 0.5n 38.4u
compose named values 10 30 70 130 260 510 770 1030 1290 1590
let count = length(named)
let q_e = 1.602177e-19
let charge = vector(count)
let reading = vector(count)
let zero = -1
meas tran zero find v(vsh) at=4.05u
if zero < 0
  echo "error: no zero reading"
  quit 1
end
let k = 0
while k < count
  let t_step = (3 + 2*k)*1.6u + 1.0u
  let t_from = t_step - 50n
  let t_to = t_step + 300n
  let t_read = (4 + 2*k)*1.6u + 0.85u
  let value = -1
  let q = 0
  meas tran value find v(vsh) at=$&t_read
  meas tran q integ i(vref_src) from=$&t_from to=$&t_to
  if (value < 0) | (q = 0)
    echo "error: no reading or no charge for step $&k"
    quit 1
  end
  let reading[k] = value - zero
  let charge[k] = abs(q)/q_e
  let k = k + 1
end

* ---------------------------------------------------------------- line through zero
* Least squares slope through the zero reading, deviation referred to the charge
let slope = mean(reading*charge)/mean(charge*charge)
let deviation = reading/slope - charge
let worst_e = vecmax(abs(deviation))
let lsb_mv = 1e5*slope
let k = 0
while k < count
  let name = named[k]
  let dev = deviation[k]
  let got = charge[k]
  echo "charge_$&name = $&got"
  echo "deviation_$&name = $&dev"
  let k = k + 1
end
echo "lsb_mv = $&lsb_mv"
echo "deviation_max_e = $&worst_e"
.endc
.end
