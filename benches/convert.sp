dulsar convert: sixteen code-centre charges through the whole column
* ============================================================================
* convert.sp    sixteen code-centre charges, trim at its centre
* ============================================================================
.option num_threads=1
.param trim=8
.include "$ROOT/benches/fixture.sp"

* ----------------------------------------------------------------- injection
* Rows 0 and 1 bring the pixel from its power-up state to its reset level,
* row 2 converts zero charge and row k + 3 converts (k + 0.5) * 100 e-. Each
* step is taken back while RST is high. The charge is Cinj times the step,
* with the kit's typical 1 x 1 um MIM capacitance (the trimmed bench
* measures Cinj).
.param qe=1.602177e-19 cinj=2.645f vinj0=1.0
.func inject(row) {(first_row_ns + row * row_ns + inject_ns) * 1e-9}
.func release(row) {(first_row_ns + (row + 1) * row_ns + return_ns) * 1e-9}
.func level(electrons) {vinj0 - electrons * qe / cinj}
Vinj_src vinj_src 0 pwl(
+ 0 {vinj0}
+ {inject(2)} {vinj0} {inject(2) + 10e-9} {level(50)} {release(2)} {level(50)} {release(2) + 20e-9} {vinj0}
+ {inject(3)} {vinj0} {inject(3) + 10e-9} {level(150)} {release(3)} {level(150)} {release(3) + 20e-9} {vinj0}
+ {inject(4)} {vinj0} {inject(4) + 10e-9} {level(250)} {release(4)} {level(250)} {release(4) + 20e-9} {vinj0}
+ {inject(5)} {vinj0} {inject(5) + 10e-9} {level(350)} {release(5)} {level(350)} {release(5) + 20e-9} {vinj0}
+ {inject(6)} {vinj0} {inject(6) + 10e-9} {level(450)} {release(6)} {level(450)} {release(6) + 20e-9} {vinj0}
+ {inject(7)} {vinj0} {inject(7) + 10e-9} {level(550)} {release(7)} {level(550)} {release(7) + 20e-9} {vinj0}
+ {inject(8)} {vinj0} {inject(8) + 10e-9} {level(650)} {release(8)} {level(650)} {release(8) + 20e-9} {vinj0}
+ {inject(9)} {vinj0} {inject(9) + 10e-9} {level(750)} {release(9)} {level(750)} {release(9) + 20e-9} {vinj0}
+ {inject(10)} {vinj0} {inject(10) + 10e-9} {level(850)} {release(10)} {level(850)} {release(10) + 20e-9} {vinj0}
+ {inject(11)} {vinj0} {inject(11) + 10e-9} {level(950)} {release(11)} {level(950)} {release(11) + 20e-9} {vinj0}
+ {inject(12)} {vinj0} {inject(12) + 10e-9} {level(1050)} {release(12)} {level(1050)} {release(12) + 20e-9} {vinj0}
+ {inject(13)} {vinj0} {inject(13) + 10e-9} {level(1150)} {release(13)} {level(1150)} {release(13) + 20e-9} {vinj0}
+ {inject(14)} {vinj0} {inject(14) + 10e-9} {level(1250)} {release(14)} {level(1250)} {release(14) + 20e-9} {vinj0}
+ {inject(15)} {vinj0} {inject(15) + 10e-9} {level(1350)} {release(15)} {level(1350)} {release(15) + 20e-9} {vinj0}
+ {inject(16)} {vinj0} {inject(16) + 10e-9} {level(1450)} {release(16)} {level(1450)} {release(16) + 20e-9} {vinj0}
+ {inject(17)} {vinj0} {inject(17) + 10e-9} {level(1550)} {release(17)} {level(1550)} {release(17) + 20e-9} {vinj0})
Rinj vinj_src vinj 1k
.csparam first_row_ns={first_row_ns} row_ns={row_ns} read_ns={read_ns} hold_ns={hold_ns}

.control
set num_threads=1
save v(valid) v(dout3) v(dout2) v(dout1) v(dout0) v(xcol.vsh) v(vz) v(vdd)
+ v(vz_src) v(vcl_src) v(vcmp_src) v(vcml_src) v(vfs_src)
+ i(vdd) i(vz) i(vcl) i(vcmp) i(vcml) i(vfs)
let stop = (first_row_ns + 18 * row_ns + read_ns + 40) * 1e-9
tran 0.5n $&stop 0 2n
rusage time
let simulated = stop * 1e6
echo "simulated_us = $&simulated"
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
  let at = (first_row_ns + (k + 3) * row_ns + read_ns) * 1e-9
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
let at = (first_row_ns + 2 * row_ns + hold_ns) * 1e-9
meas tran vsh_zero find v(xcol.vsh) at=$&at
meas tran vz_pin find v(vz) at=$&at
let at = (first_row_ns + 3 * row_ns + hold_ns) * 1e-9
meas tran vsh_first find v(xcol.vsh) at=$&at
let at = (first_row_ns + 18 * row_ns + hold_ns) * 1e-9
meas tran vsh_last find v(xcol.vsh) at=$&at
let lsb = (vsh_last - vsh_first) / 15 * 1000
let zero = (vsh_zero - vz_pin) * 1000
echo "lsb_mv = $&lsb"
echo "vsh_zero_mv = $&zero"

* ----------------------------------------------------------------- power
* Power delivered by the supply, the bias source and the reference pins
let delivered = -(v(vdd) * i(vdd) + v(vz_src) * i(vz) + v(vcl_src) * i(vcl) + v(vcmp_src) * i(vcmp) + v(vcml_src) * i(vcml) + v(vfs_src) * i(vfs))
let from = (first_row_ns + 2 * row_ns) * 1e-9
let to = (first_row_ns + 18 * row_ns) * 1e-9
meas tran pavg avg delivered from=$&from to=$&to
let power = pavg * 1e6
echo "power_uw = $&power"
.endc
.end
