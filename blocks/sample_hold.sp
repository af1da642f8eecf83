* ============================================================================
* sample_hold.sp    gain-of-two sample-and-hold with replica summing node
* ============================================================================
.subckt sample_hold VDD VSS COL VCLAMP VSH VZ AZ_SH XFER HOLD BOTA

* ---------------------------------------------------------------- input capacitor, driven plate
* Cs leaves COL when AZ_SH falls and sits on VCLAMP through transfer and hold, while
* the pixel's clamp holds COL there. The pixel's reset kick on COL then never reaches Cs.
Xsample      COL_LATE AZ_SH     PLATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 26 kOhm at 0.66 V (switch_slow_cold.csv)
Xsample_late COL_SLOW AZ_LATE   COL_LATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as sample
Xplate_xfer  VCLAMP   XFER_LATE PLATE VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.3 kOhm at 0.3 V (switch_slow_cold.csv)
Xplate_hold  VCLAMP   HOLD      PLATE VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as plate_xfer

* ---------------------------------------------------------------- switch order
* AZ_SH falls on the clock edge that starts the pixel's clamp and reset, which pull
* COL by the whole signal within a nanosecond. The series resistor gives the plate
* an 11 ns time constant, so the plate has not moved when sample and zero open.
* The RC on the plate_xfer gate puts the plate on VCLAMP about 4 ns after that.
* Without them, a third of the sampled charge leaked in simulation.
Xfilter      COL      COL_SLOW  VSS sky130_fd_pr__res_high_po w=0.35 l=92 $ 100 kOhm
Xdelay_xfer  XFER     XFER_LATE VSS sky130_fd_pr__res_high_po w=0.35 l=92 $ 100 kOhm
Xslow_xfer   XFER_LATE VSS      sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4    $ 40 fF

* ---------------------------------------------------------------- plate floats while auto-zero starts
* The zero switches short the held VSH onto SUM as a row starts, and Cs carries
* that kick onto the plate. Sample_late joins the plate to COL about 20 ns later,
* after the OTA has brought SUM back, so the kick stays on the floating plate and
* never reaches the pixel (image lag). Sample alone still opens on AZ_SH's edge.
Xdelay_late  AZ_SH    AZ_LATE   VSS sky130_fd_pr__res_high_po w=0.35 l=92 $ 100 kOhm
Xslow_late   AZ_LATE  VSS       sky130_fd_pr__cap_mim_m3_1 w=12 l=12      $ 300 fF, 30 ns with delay_late

* ---------------------------------------------------------------- capacitors
Xsample_a    SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cs, 2 x 50 fF
Xsample_b    SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xfeedback    SUM FEEDBACK sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ Cf, 50 fF

* ---------------------------------------------------------------- auto-zero and replica
* The replica node carries the same capacitance and switch as SUM, so the
* auto-zero pedestal reaches both OTA inputs.
Xzero        VSH    AZ_ZERO SUM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 kOhm/um at 0.25 V (switch_typical.csv)
Xzero_ref    VZ     AZ_ZERO REF  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to zero
Xreplica_a   REF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 3 x 50 fF, as Cs plus Cf
Xreplica_b   REF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xreplica_c   REF VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---------------------------------------------------------------- zero switch timing
* HOLD falls on the edge on which AZ_SH rises. If the zero switch shorts the
* held VSH onto SUM while plate_hold still conducts, part of the kick through Cs
* leaves the plate for VCLAMP, and the next row reads it as signal (image lag).
* The RC closes both zero switches 3 to 4 ns late, after plate_hold has opened.
* The diode discharges AZ_ZERO within about 1 ns of AZ_SH falling, so auto-zero
* still ends before plate_xfer moves the plate.
Xdelay_zero  AZ_SH   AZ_ZERO VSS sky130_fd_pr__res_high_po w=0.35 l=92 $ 100 kOhm, as delay_xfer
Xslow_zero   AZ_ZERO VSS     sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4    $ 40 fF, 4 ns with delay_zero
Xfast_zero   AZ_ZERO AZ_ZERO AZ_SH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 6.6 uA at 0.8 V, vt 0.74 V at L 0.15 (gmid_nfet_typical.csv)

* ---------------------------------------------------------------- amplifier
Xamp         VDD VSS REF SUM VSH BOTA ota

* ---------------------------------------------------------------- feedback plate
* Cf's bottom plate sits on VZ through auto-zero, so Cf stores the OTA's input
* offset and VSH carries none of it. It joins VSH on the same phases as the
* input plate joins VCLAMP: XFER_LATE closes its switch after the zero switches
* have opened, because a feedback plate joined to VSH while the zero switch still
* conducts would empty Cf. HOLD opens it before the zero switches close again.
Xfeedback_zero VZ  AZ_ZERO   FEEDBACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as zero
Xfeedback_xfer VSH XFER_LATE FEEDBACK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as plate_xfer
Xfeedback_hold VSH HOLD      FEEDBACK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as plate_hold

* ---------------------------------------------------------------- wire loads
Cw_col       COL   VSS 60f $ estimated wire load, column line
Cw_plate     PLATE VSS 8f  $ estimated wire load, Cs bottom plates and routing
Cw_sum       SUM   VSS 3f  $ estimated wire load, summing node
Cw_ref       REF   VSS 3f  $ estimated wire load, replica node
Cw_feedback  FEEDBACK VSS 5f $ estimated wire load, Cf bottom plate
Cw_out       VSH   VSS 3f  $ estimated wire load, output routing

.ends sample_hold
