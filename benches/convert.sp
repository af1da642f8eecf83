dulsar convert: sixteen code-centre charges through the whole column
* ============================================================================
* convert.sp    sixteen code-centre charges, trim at its centre
* ============================================================================
.option num_threads=1
.param trim=8
.include "$ROOT/benches/fixture.sp"

* ----------------------------------------------------------------- injection
* Row r starts at 150 ns + r * 1.6 us. Rows 0 and 1 bring the pixel from its
* power-up state to its reset level, row 2 converts zero charge and row k + 3
* converts (k + 0.5) * 100 e-. Each step is taken back while RST is high. The
* charge is Cinj times the step, with the kit's typical 1 x 1 um MIM
* capacitance (the trimmed bench measures Cinj).
.param qe=1.602177e-19 cinj=2.645f vinj0=1.0
Vinj_src vinj_src 0 pwl(
+ 0 {vinj0}
+ 4350n {vinj0} 4360n {vinj0-50*qe/cinj} 5190n {vinj0-50*qe/cinj} 5210n {vinj0}
+ 5950n {vinj0} 5960n {vinj0-150*qe/cinj} 6790n {vinj0-150*qe/cinj} 6810n {vinj0}
+ 7550n {vinj0} 7560n {vinj0-250*qe/cinj} 8390n {vinj0-250*qe/cinj} 8410n {vinj0}
+ 9150n {vinj0} 9160n {vinj0-350*qe/cinj} 9990n {vinj0-350*qe/cinj} 10010n {vinj0}
+ 10750n {vinj0} 10760n {vinj0-450*qe/cinj} 11590n {vinj0-450*qe/cinj} 11610n {vinj0}
+ 12350n {vinj0} 12360n {vinj0-550*qe/cinj} 13190n {vinj0-550*qe/cinj} 13210n {vinj0}
+ 13950n {vinj0} 13960n {vinj0-650*qe/cinj} 14790n {vinj0-650*qe/cinj} 14810n {vinj0}
+ 15550n {vinj0} 15560n {vinj0-750*qe/cinj} 16390n {vinj0-750*qe/cinj} 16410n {vinj0}
+ 17150n {vinj0} 17160n {vinj0-850*qe/cinj} 17990n {vinj0-850*qe/cinj} 18010n {vinj0}
+ 18750n {vinj0} 18760n {vinj0-950*qe/cinj} 19590n {vinj0-950*qe/cinj} 19610n {vinj0}
+ 20350n {vinj0} 20360n {vinj0-1050*qe/cinj} 21190n {vinj0-1050*qe/cinj} 21210n {vinj0}
+ 21950n {vinj0} 21960n {vinj0-1150*qe/cinj} 22790n {vinj0-1150*qe/cinj} 22810n {vinj0}
+ 23550n {vinj0} 23560n {vinj0-1250*qe/cinj} 24390n {vinj0-1250*qe/cinj} 24410n {vinj0}
+ 25150n {vinj0} 25160n {vinj0-1350*qe/cinj} 25990n {vinj0-1350*qe/cinj} 26010n {vinj0}
+ 26750n {vinj0} 26760n {vinj0-1450*qe/cinj} 27590n {vinj0-1450*qe/cinj} 27610n {vinj0}
+ 28350n {vinj0} 28360n {vinj0-1550*qe/cinj} 29190n {vinj0-1550*qe/cinj} 29210n {vinj0})
Rinj vinj_src vinj 1k

.control
set num_threads=1
save v(valid) v(dout3) v(dout2) v(dout1) v(dout0) v(xcol.vsh) v(vz) v(vdd)
+ v(vz_src) v(vcl_src) v(vcmp_src) v(vcml_src) v(vfs_src)
+ i(vdd) i(vz) i(vcl) i(vcmp) i(vcml) i(vfs)
tran 0.5n 30.1u 0 2n
rusage time
echo "simulated_us = 30.1"
meas tran supply find v(vdd) at=1u

* ----------------------------------------------------------------- logic
* d_cosim leaves its outputs at rest when its library fails to load, so a
* run without a VALID pulse for every row is void
let half = supply / 2
let valid_last = -1
meas tran valid_last when v(valid)=$&half rise=19
if valid_last lt 0
  echo "error: the SAR logic did not raise VALID in every row"
  quit 1
end

* ----------------------------------------------------------------- codes
* A read that finds no value leaves its bit at -1 and voids the count
let wrong = 0
let missing = 0
let k = 0
while k < 16
  let at = 150n + (k + 3) * 1.6u + 1060n
  let bit3 = -1
  let bit2 = -1
  let bit1 = -1
  let bit0 = -1
  meas tran bit3 find v(dout3) at=$&at
  meas tran bit2 find v(dout2) at=$&at
  meas tran bit1 find v(dout1) at=$&at
  meas tran bit0 find v(dout0) at=$&at
  if (bit3 lt 0) or (bit2 lt 0) or (bit1 lt 0) or (bit0 lt 0)
    let missing = missing + 1
  end
  let code = 8 * (bit3 gt supply / 2) + 4 * (bit2 gt supply / 2) + 2 * (bit1 gt supply / 2) + (bit0 gt supply / 2)
  echo "code_$&k = $&code"
  if code <> k
    let wrong = wrong + 1
  end
  let k = k + 1
end
if missing > 0
  echo "error: $&missing of 16 codes were not read"
  quit 1
end
echo "codes_wrong = $&wrong"

* ----------------------------------------------------------------- gain chain
* VSH is read in hold, before the first decision
let at = 150n + 2 * 1.6u + 540n
meas tran vsh_zero find v(xcol.vsh) at=$&at
meas tran vz_pin find v(vz) at=$&at
let at = 150n + 3 * 1.6u + 540n
meas tran vsh_first find v(xcol.vsh) at=$&at
let at = 150n + 18 * 1.6u + 540n
meas tran vsh_last find v(xcol.vsh) at=$&at
let lsb = (vsh_last - vsh_first) / 15 * 1000
let zero = (vsh_zero - vz_pin) * 1000
echo "lsb_mv = $&lsb"
echo "vsh_zero_mv = $&zero"

* ----------------------------------------------------------------- power
* Power delivered by the supply, the bias source and the reference pins
let delivered = -(v(vdd) * i(vdd) + v(vz_src) * i(vz) + v(vcl_src) * i(vcl) + v(vcmp_src) * i(vcmp) + v(vcml_src) * i(vcml) + v(vfs_src) * i(vfs))
meas tran pavg avg delivered from=3350n to=28950n
let power = pavg * 1e6
echo "power_uw = $&power"
.endc
.end
