front-end gain and zero-charge level
* ============================================================================
* front_gain.sp    pixel and S/H conversion of one charge
* ============================================================================
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
.param step=0.06
.include blocks/sample_hold.sp
.include blocks/comparator.sp

* ---------------------------------------------------------------- pins and row controls
.include "$ROOT/benches/pins.sp"
.include "$ROOT/benches/row_controls.sp"
Vlatch   l_latch 0 0
Vdac_src vdac_src 0 {vref_z}
Rdac     vdac_src VDAC 60k
Cw_dac   VDAC 0 10f

* ---------------------------------------------------------------- injection
* Electrons arrive in row 2 and are read in row 3. VINJ returns while row
* 3's reset holds DIODE. An equal kit capacitor on a stiff step gives the
* charge, Cinj times the step.
.param inject_s = {2 * row_s + inject_ns * 1e-9}
.param return_s = {3 * row_s + return_ns * 1e-9}
Vinj_src vinj_src 0 pwl(0 1.0 {inject_s} 1.0 {inject_s + edge_s} {1.0-step} {return_s} {1.0-step} {return_s + edge_s} 1.0)
Rinj     vinj_src VINJ 1k
Vref_src vref_src 0 pwl(0 1.0 {inject_s} 1.0 {inject_s + edge_s} {1.0-step})
Xref_cap vref_src 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Xcmp     VDD VSS VSH_CMP VDAC VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B
+        VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS comparator
Rvsh     VSH VSH_CMP 20
Cw_vsh   VSH_CMP VSS 10f

* Start from the reset level, because DIODE floats in the first operating point.
.ic v(diode)=0.78
.csparam row_ns={row_ns} inject_ns={inject_ns} hold_first={hold_first} clock_ns={clock_ns}

.control
set num_threads=1
save v(vsh) v(vz) i(vref_src)
* Zero charge read in row 2's hold before the injection, the charge in row
* 3's hold at the same time into the row
let row = row_ns * 1e-9
let zero_at = 2 * row + inject_ns * 1e-9 - 150e-9
let charge_at = zero_at + row
let settle_at = 3 * row + hold_first * clock_ns * 1e-9
let stop = charge_at + 50e-9
let inject_from = 2 * row + inject_ns * 1e-9 - 100e-9
let inject_to = inject_from + 200e-9
tran 0.5n $&stop
meas tran vsh_zero    find v(vsh) at=$&zero_at
meas tran vz_zero     find v(vz)  at=$&zero_at
meas tran vsh_charge  find v(vsh) at=$&charge_at
meas tran vsh_settle  find v(vsh) at=$&settle_at
meas tran q_inj       integ i(vref_src) from=$&inject_from to=$&inject_to
let electrons = abs(q_inj)/1.602e-19
let zero_mv = 1000*(vsh_zero - vz_zero)
let lsb_mv = 1000*(vsh_charge - vsh_zero)/(electrons/100)
let settle_mv = 1000*(vsh_charge - vsh_settle)
echo "electrons = $&electrons"
echo "vsh_zero_mv = $&zero_mv"
echo "lsb_mv = $&lsb_mv"
echo "transfer_error_mv = $&settle_mv"
.endc
.end
