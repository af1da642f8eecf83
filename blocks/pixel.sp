* ============================================================================
* pixel.sp    bench-model pixel with reset loop and clamp
* ============================================================================
.subckt pixel VDD VSS DIODE VINJ COL RST CLAMP SEL VCLAMP BPIX

* ---------------------------------------------------------------- diode and injection
* Bench model of the collection diode: the 10 fF node alone, without its 1 fA of
* leakage, because the kit has no element that gives 1 fA without adding capacitance.
Cdiode     DIODE VSS 10f
Xinject    VINJ  DIODE sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2.65 fF at typical

* ---------------------------------------------------------------- amplifier
* Flicker noise of M1 sets the ENC, so its gate has 7.5 times the area of the first
* cut (W 0.42, L 0.18, 46 e-). Its Miller capacitance holds the LSB where it was.
Xinput     OUT DIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.3 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ gm/ID 19 and gm/gds 79 at 1.6 uA/um (gmid_nfet_typical.csv), gain 64 to 72 over the corners
Xload      OUT BPIX  VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=2 ad=1.89 as=1.89 pd=13.58 ps=13.58 $ 3 uA from the 2 uA BPIX unit, gm/gds 700 at L 2 (gmid_pfet_typical.csv)

* ---------------------------------------------------------------- reset
* LVT PMOS switch, driven through a local inverter. At slow_cold the reset level
* is 0.74 V, where an NMOS with its gate at 1.62 V does not conduct and gives only
* its gate overlap kick, so a transmission gate balanced on DIODE at typical was
* 2 mV off at slow_cold. The dummy is the same LVT device at half the switch's
* channel, on the opposite edge, so its charge follows the switch's at every corner.
* Two switch fingers with the dummy between them in one strip
* (OUT | reset_a | DIODE | dummy | DIODE | reset_b | OUT), so DIODE's p+ has only
* short free edges. Their junction leakage is DIODE's dark current, 48 fA per um of
* free edge at fast_hot. Each shared diffusion is split between its two devices.
Xinvert_n    RESET_B RST     VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ inverter 0.42/0.84 (delay_typical.csv)
Xinvert_p    RESET_B RST     VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
Xreset_a     OUT     RESET_B DIODE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12  as=0.059 pd=1.42 ps=0.70 $ shortest LVT, no table: sized in pixel_loop
Xreset_b     OUT     RESET_B DIODE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12  as=0.059 pd=1.42 ps=0.70 $ second finger
Xreset_dummy DIODE   RST     DIODE VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.059 as=0.059 pd=0.70 ps=0.70 $ half of reset's channel, same L and bias

* ---------------------------------------------------------------- clamp and select
* The resistor in series with Cclamp gives the reset loop a zero near its
* crossover. The reset switch's well is at VDD, so at 1.98 V and -40 C the switch
* is below threshold and its pole into DIODE falls near 20 MHz. A wider switch
* would add capacitance, leakage and kick to DIODE.
* Cclamp is 200 fF: with 500 fF the output settled too slowly after reset, and the
* drift left after the clamp's release read as a 2 LSB zero-charge offset.
* The clamp's dummy takes back the charge that the clamp leaves on CLN when it
* opens. It equals the clamp: a wider one, sized against the S/H pedestal that the
* S/H's late sample switch has since removed, put the column's first transition
* at 81 e- at fast_hot.
Xclamp_cap   CLN     LEAD    sky130_fd_pr__cap_mim_m3_1 w=9.84 l=9.84 $ 200 fF, bottom plate on the driven side
Xlead        OUT     LEAD    VSS    sky130_fd_pr__res_high_po  w=0.35 l=10 $ 10.9 kOhm, zero near 70 MHz with Cclamp
Xclamp       CLN     CLAMP   VCLAMP VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1.3 kOhm/um at 0.3 V (switch_slow_cold.csv)
Xclamp_inv_n CLAMP_B CLAMP   VSS    VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter 0.42/0.84 (delay_typical.csv)
Xclamp_inv_p CLAMP_B CLAMP   VDD    VDD sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xclamp_dummy CLN     CLAMP_B CLN    VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same device as clamp
Xselect      CLN     SEL     COL    VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 11 kOhm/um at 0.66 V (switch_slow_cold.csv)

* ---------------------------------------------------------------- wire loads
Cw_out     OUT  VSS 5f  $ estimated wire load, drains and routing
Cw_lead    LEAD VSS 5f  $ estimated wire load, clamp capacitor bottom plate
Cw_cln     CLN  VSS 5f  $ estimated wire load, clamp node routing

.ends pixel
