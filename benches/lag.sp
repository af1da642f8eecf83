image lag of the front end from row to row
* ============================================================================
* lag.sp    front-end memory of the previous row's charge
* ============================================================================
.option num_threads=1
* ngspice's default gmin of 1 pS across each junction leaked DIODE by 22 e- per
* 1.3 us, far above the kit's own junction leakage.
.option gmin=1e-18
.include blocks/sample_hold.sp
.include blocks/comparator.sp

* ---------------------------------------------------------------- pins and row controls
.include "$ROOT/benches/pins.sp"
.include "$ROOT/benches/row_controls.sp"
Vdac_src vdac_src 0 0.45
Rdac     vdac_src VDAC 60k
Cw_dac   VDAC 0 10f

* LATCH strobes on the low half of each search cycle, as the logic drives it
.param strobe_s={(search_first + 0.5) * cycle_s}
Vlatch   l_latch 0 pwl(0 0
+ {strobe_s} 0 {strobe_s+1n} {vdd} {strobe_s+50n} {vdd} {strobe_s+51n} 0
+ {strobe_s+100n} 0 {strobe_s+101n} {vdd} {strobe_s+150n} {vdd} {strobe_s+151n} 0
+ {strobe_s+200n} 0 {strobe_s+201n} {vdd} {strobe_s+250n} {vdd} {strobe_s+251n} 0
+ {strobe_s+300n} 0 {strobe_s+301n} {vdd} {strobe_s+350n} {vdd} {strobe_s+351n} 0
+ {row_s} 0) r=0

* ---------------------------------------------------------------- injection
* Row r reads the charge injected in cycle 10 of row r - 1. Rows 0 and 1
* settle the pixel, rows 2 to 8 read 0, 0, 1500, 0, 750, 750 and 0 e-. Each
* step is taken back early in its reading row, while RST is high.
.param qe=1.602177e-19 cinj=2.645f vinj0=1.0
.param full={vinj0-1500*qe/cinj} half={vinj0-750*qe/cinj}
.param in3={3*row_s+inject_ns*1e-9} out3={4*row_s+return_ns*1e-9}
.param in5={5*row_s+inject_ns*1e-9} out5={6*row_s+return_ns*1e-9}
.param in6={6*row_s+inject_ns*1e-9} out6={7*row_s+return_ns*1e-9}
Vinj_src vinj_src 0 pwl(
+ 0      {vinj0}
+ {in3} {vinj0} {in3+10n} {full} {out3} {full} {out3+20n} {vinj0}
+ {in5} {vinj0} {in5+10n} {half} {out5} {half} {out5+20n} {vinj0}
+ {in6} {vinj0} {in6+10n} {half} {out6} {half} {out6+20n} {vinj0})
Rinj     vinj_src VINJ 1k

* ---------------------------------------------------------------- column front end
Xbias    VDD VSS IBIAS BPIX BOTA BCMP bias
Xpixel   VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX pixel
Xsh      VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA sample_hold
Xcmp     VDD VSS VSH VDAC VCMP VCML CMP AZ REL0 REL1 REL2 LATCH BCMP AZ_B
+        VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS comparator
Cw_vsh   VSH VSS 10f

* DIODE floats in the first operating point
.ic v(diode)=0.78
.csparam row_ns={row_ns} hold_ns={hold_ns}

.control
set num_threads=1
save v(vsh)
* The auto-zero switches open within a nanosecond of the plate switch closing.
* With the default step the zero level moved by up to 5 mV from run to run
* setting, so the step is held at 0.2 ns.
let stop = 8 * row_ns * 1e-9 + 600e-9
tran 0.2n $&stop 0 0.2n

* ---------------------------------------------------------------- readings
* VSH in hold in each reading row. The rows read 0, 0, 1500, 0, 750,
* 750 and 0 e-, after 0, 0, 0, 1500, 0, 750 and 750 e-.
let reading = vector(7)
let k = 0
while k < 7
  let at = (k + 2) * row_ns * 1e-9 + hold_ns * 1e-9
  let value = -1
  meas tran value find v(vsh) at=$&at
  if value < 0
    echo "error: no VSH reading in row $&k"
    quit 1
  end
  let reading[k] = value
  let k = k + 1
end

* ---------------------------------------------------------------- memory
* Each estimate compares two rows with the same charge and a different previous
* charge, so the conversion's own curvature cancels. The change is taken per
* unit of the previous charge's own VSH step.
let zero = reading[1]
let full = reading[2]
let half = reading[4]
let after_full = 1000 * (reading[3] - reading[1])
let after_half = 1000 * (reading[5] - reading[4])
let zero_after_half = 1000 * (reading[6] - reading[1])
let memory_full = 100 * (reading[3] - reading[1]) / (full - zero)
let memory_half = 100 * (reading[5] - reading[4]) / (half - zero)
let memory_zero_half = 100 * (reading[6] - reading[1]) / (half - zero)
let lag = memory_full
if abs(memory_half) gt abs(lag)
  let lag = memory_half
end
if abs(memory_zero_half) gt abs(lag)
  let lag = memory_zero_half
end
let lsb = 1000 * (full - zero) / 15
echo "vsh_zero = $&zero"
echo "vsh_full = $&full"
echo "lsb_mv = $&lsb"
echo "zero_after_full_mv = $&after_full"
echo "half_after_half_mv = $&after_half"
echo "zero_after_half_mv = $&zero_after_half"
echo "memory_full_pct = $&memory_full"
echo "memory_half_pct = $&memory_half"
echo "memory_zero_half_pct = $&memory_zero_half"
echo "lag_pct = $&lag"
.endc
.end
