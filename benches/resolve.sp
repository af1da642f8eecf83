* resolve.sp
* ============================================================================
* resolve.sp    comparator decision time after an opposite bit
* ============================================================================
.include "$ROOT/blocks/comparator.sp"
.option num_threads=1
.option reltol=1e-4
.param overdrive = 0.006

* ---------------------------------------------------------------- supplies and references
Vdd       vdd      0   {vdd}
Ibias     vdd      bcmp 2u
Rbias     vdd      bcmp 10Meg
Xdiode    bcmp     bcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcmp      vcmp_ref 0   1.2
Rcmp      vcmp_ref vcmp 1k
Ccmp      vcmp     0   10p
Vcml      vcml_ref 0   1.3
Rcml      vcml_ref vcml 1k
Ccml      vcml     0   10p
Vz        vz_ref   0   0.25
Rz        vz_ref   vz  1k
Cz        vz       0   10p
Vfs       vfs_ref  0   1.395
Rfs       vfs_ref  vfs 1k
Cfs       vfs      0   10p

* ---------------------------------------------------------------- controls through kit buffers
* The SAR logic's row timing: the clamps release at 400, 450 and 500 ns and AZ
* falls at 550 ns, so every release is stored while both input capacitors
* still sit on INP. The first decision is latched at 650 ns.
Vaz       az_in    0 pulse({vdd} 0 550n 1n 1n 10u  20u)
Vrel0     rel0_in  0 pulse(0 {vdd} 400n 1n 1n 10u  20u)
Vrel1     rel1_in  0 pulse(0 {vdd} 450n 1n 1n 10u  20u)
Vrel2     rel2_in  0 pulse(0 {vdd} 500n 1n 1n 10u  20u)
Vlatch    latch_in 0 pulse(0 {vdd} 650n 1n 1n 49n  100n)
Xbuf_az    az_in    0 0 vdd vdd az    sky130_fd_sc_hd__buf_2
Xinv_az    az       0 0 vdd vdd az_b  sky130_fd_sc_hd__inv_2
Xbuf_rel0  rel0_in  0 0 vdd vdd rel0  sky130_fd_sc_hd__buf_2
Xbuf_rel1  rel1_in  0 0 vdd vdd rel1  sky130_fd_sc_hd__buf_2
Xbuf_rel2  rel2_in  0 0 vdd vdd rel2  sky130_fd_sc_hd__buf_2
Xbuf_latch latch_in 0 0 vdd vdd latch sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- DAC codes on the rising edges
* Codes 8, 12, 8, 4, 8 from 0, 600, 700, 800 and 900 ns. The 4-LSB bits at 650
* and 850 ns go the other way from the 6 mV bits timed at 750 and 950 ns.
Vcode3    code3_in  0 pwl(0 {vdd} 600n {vdd} 601n {vdd} 800n {vdd} 801n 0     900n 0     901n {vdd})
Vcode2    code2_in  0 pwl(0 0     600n 0     601n {vdd} 700n {vdd} 701n 0     800n 0     801n {vdd} 900n {vdd} 901n 0)
Vcode3b   code3b_in 0 pwl(0 0     600n 0     601n 0     800n 0     801n {vdd} 900n {vdd} 901n 0)
Vcode2b   code2b_in 0 pwl(0 {vdd} 600n {vdd} 601n 0     700n 0     701n {vdd} 800n {vdd} 801n 0     900n 0     901n {vdd})
Vcode1    code1_in  0 0
Vcode0    code0_in  0 0
Vcode1b   code1b_in 0 {vdd}
Vcode0b   code0b_in 0 {vdd}
Xbuf_c3   code3_in  0 0 vdd vdd code3   sky130_fd_sc_hd__buf_2
Xbuf_c2   code2_in  0 0 vdd vdd code2   sky130_fd_sc_hd__buf_2
Xbuf_c1   code1_in  0 0 vdd vdd code1   sky130_fd_sc_hd__buf_2
Xbuf_c0   code0_in  0 0 vdd vdd code0   sky130_fd_sc_hd__buf_2
Xbuf_c3b  code3b_in 0 0 vdd vdd code3_b sky130_fd_sc_hd__buf_2
Xbuf_c2b  code2b_in 0 0 vdd vdd code2_b sky130_fd_sc_hd__buf_2
Xbuf_c1b  code1b_in 0 0 vdd vdd code1_b sky130_fd_sc_hd__buf_2
Xbuf_c0b  code0b_in 0 0 vdd vdd code0_b sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- trim at its centre code
Vtrim3    trim3_in  0 {vdd}
Vtrim0    trim0_in  0 0
Vtrim3b   trim3b_in 0 0
Vtrim0b   trim0b_in 0 {vdd}
Xbuf_t3   trim3_in  0 0 vdd vdd trim3   sky130_fd_sc_hd__buf_2
Xbuf_t2   trim0_in  0 0 vdd vdd trim2   sky130_fd_sc_hd__buf_2
Xbuf_t1   trim0_in  0 0 vdd vdd trim1   sky130_fd_sc_hd__buf_2
Xbuf_t0   trim0_in  0 0 vdd vdd trim0   sky130_fd_sc_hd__buf_2
Xbuf_t3b  trim3b_in 0 0 vdd vdd trim3_b sky130_fd_sc_hd__buf_2
Xbuf_t2b  trim0b_in 0 0 vdd vdd trim2_b sky130_fd_sc_hd__buf_2
Xbuf_t1b  trim0b_in 0 0 vdd vdd trim1_b sky130_fd_sc_hd__buf_2
Xbuf_t0b  trim0b_in 0 0 vdd vdd trim0_b sky130_fd_sc_hd__buf_2

Xdac 0 vz vfs code3 code2 code1 code0 code3_b code2_b code1_b code0_b
+ trim3 trim2 trim1 trim0 trim3_b trim2_b trim1_b trim0_b inn dac

* ---------------------------------------------------------------- held signal
* Vlevel is set to tap 8 from the operating point. The signal sits 6 mV above
* it for the first timed bit and 6 mV below it from 800 ns on.
Vlevel    level    0   0.45
Vstep     step     0   pwl(0 {overdrive} 800n {overdrive} 801n {-overdrive})
Bsignal   held     0   V = v(level) + v(step)
Rsignal   held     inp 2k
Csignal   inp      0   100f

* ---------------------------------------------------------------- comparator and its load
Xdut vdd 0 inp inn vcmp vcml cmp az rel0 rel1 rel2 latch bcmp az_b comparator
Xload cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
op
let tap = v(inn)
alter vlevel dc = $&tap
save v(cmp) v(latch) v(vdd)
tran 0.1n 1000n

* ---------------------------------------------------------------- decisions
meas tran supply  find v(vdd) at=990n
meas tran first   find v(cmp) at=698n
meas tran second  find v(cmp) at=798n
meas tran third   find v(cmp) at=898n
meas tran fourth  find v(cmp) at=998n
let half   = supply / 2
let top    = 0.9 * supply
let bottom = 0.1 * supply

* ---------------------------------------------------------------- decision time
* A wrong decision in any cycle leaves the figure unprinted.
if first < bottom and second > top and third > top and fourth < bottom
  meas tran rising  trig v(latch) val=$&half td=740n rise=1 targ v(cmp) val=$&top    td=740n rise=1
  meas tran falling trig v(latch) val=$&half td=940n rise=1 targ v(cmp) val=$&bottom td=940n fall=1
  let worst = rising
  if falling > rising
    let worst = falling
  end
  let t_resolve_ns = worst * 1e9
  echo "t_resolve_ns = $&t_resolve_ns"
else
  echo "wrong decision: $&first $&second $&third $&fourth"
end
.endc
.end
