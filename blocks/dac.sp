* ============================================================================
* dac.sp  trimmed resistor-string DAC with NMOS tap tree
* ============================================================================
.subckt dac VSS VZ VFS CODE3 CODE2 CODE1 CODE0 CODE3_B CODE2_B CODE1_B CODE0_B
+ TRIM3 TRIM2 TRIM1 TRIM0 TRIM3_B TRIM2_B TRIM1_B TRIM0_B VDAC

* ---------------------------------------------------------------- unit ladder
* A 2.5 kOhm unit keeps the tap resistance at 17 to 29 kOhm, so the tap tree
* settles into 60 fF within 22 ns at slow_cold. This costs 7 to 12 uA from VFS.
Xunit1      VZ           tap1         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit2      tap1         tap2         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit3      tap2         tap3         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit4      tap3         tap4         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit5      tap4         tap5         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit6      tap5         tap6         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit7      tap6         tap7         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit8      tap7         tap8         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit9      tap8         tap9         VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit10     tap9         tap10        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit11     tap10        tap11        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit12     tap11        tap12        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit13     tap12        tap13        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit14     tap13        tap14        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit15     tap14        tap15        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit
Xunit16     tap15        tap16        VSS sky130_fd_pr__res_high_po w=0.69 l=4.20  $ 2.50 kOhm unit

* ---------------------------------------------------------------- trim string, tap16 up to VFS
* Trim code k ties trim_tap<k> to VFS, so the string below it sets the span.
* Each step raises the string resistance by 3.5 %, and the base puts code 15
* at 1.273 of code 8. Lengths were set in the ladder testbench at typical,
* with the reference pins fed through 1 kOhm.
Xbase1      tap16        base1        VSS sky130_fd_pr__res_high_po w=0.69 l=25.89  $ 12.72 kOhm, quarter of the base
Xbase2      base1        base2        VSS sky130_fd_pr__res_high_po w=0.69 l=25.89  $ 12.72 kOhm, quarter of the base
Xbase3      base2        base3        VSS sky130_fd_pr__res_high_po w=0.69 l=25.89  $ 12.72 kOhm, quarter of the base
Xbase4      base3        trim_tap15   VSS sky130_fd_pr__res_high_po w=0.69 l=25.89  $ 12.72 kOhm, quarter of the base
Xstep14     trim_tap15   trim_tap14   VSS sky130_fd_pr__res_high_po w=0.69 l=6.05  $ 3.38 kOhm, code 15 to 14
Xstep13     trim_tap14   trim_tap13   VSS sky130_fd_pr__res_high_po w=0.69 l=6.30  $ 3.49 kOhm, code 14 to 13
Xstep12     trim_tap13   trim_tap12   VSS sky130_fd_pr__res_high_po w=0.69 l=6.56  $ 3.61 kOhm, code 13 to 12
Xstep11     trim_tap12   trim_tap11   VSS sky130_fd_pr__res_high_po w=0.69 l=6.83  $ 3.74 kOhm, code 12 to 11
Xstep10     trim_tap11   trim_tap10   VSS sky130_fd_pr__res_high_po w=0.69 l=7.11  $ 3.87 kOhm, code 11 to 10
Xstep9      trim_tap10   trim_tap9    VSS sky130_fd_pr__res_high_po w=0.69 l=7.40  $ 4.01 kOhm, code 10 to 9
Xstep8      trim_tap9    trim_tap8    VSS sky130_fd_pr__res_high_po w=0.69 l=7.70  $ 4.15 kOhm, code 9 to 8
Xstep7      trim_tap8    trim_tap7    VSS sky130_fd_pr__res_high_po w=0.69 l=8.00  $ 4.29 kOhm, code 8 to 7
Xstep6      trim_tap7    trim_tap6    VSS sky130_fd_pr__res_high_po w=0.69 l=8.32  $ 4.44 kOhm, code 7 to 6
Xstep5      trim_tap6    trim_tap5    VSS sky130_fd_pr__res_high_po w=0.69 l=8.65  $ 4.60 kOhm, code 6 to 5
Xstep4      trim_tap5    trim_tap4    VSS sky130_fd_pr__res_high_po w=0.69 l=8.99  $ 4.76 kOhm, code 5 to 4
Xstep3      trim_tap4    trim_tap3    VSS sky130_fd_pr__res_high_po w=0.69 l=9.35  $ 4.93 kOhm, code 4 to 3
Xstep2      trim_tap3    trim_tap2    VSS sky130_fd_pr__res_high_po w=0.69 l=9.71  $ 5.10 kOhm, code 3 to 2
Xstep1      trim_tap2    trim_tap1    VSS sky130_fd_pr__res_high_po w=0.69 l=10.08  $ 5.27 kOhm, code 2 to 1
Xstep0      trim_tap1    trim_tap0    VSS sky130_fd_pr__res_high_po w=0.69 l=10.48  $ 5.46 kOhm, code 1 to 0

* ---------------------------------------------------------------- tap tree, CODE3 at VDAC
* Each switch is sized for the highest tap it passes at slow_cold, trim 15
* (tap k at 0.26 V + k x 32.4 mV). Near 0.75 V an NMOS is close to cutoff, so
* the path to taps 13 to 15 is wide. The rest stays narrow because every code
* step recharges the tree nodes from the ladder, and a wide tree makes the
* ladder itself settle slowly (trim 0).
Xcode0_0    VZ           CODE0_B  pair0       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.2 kOhm at 0.26 V (switch_slow_cold.csv)
Xcode0_1    tap1         CODE0    pair0       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.3 kOhm at 0.29 V (switch_slow_cold.csv)
Xcode0_2    tap2         CODE0_B  pair1       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.4 kOhm at 0.33 V (switch_slow_cold.csv)
Xcode0_3    tap3         CODE0    pair1       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.5 kOhm at 0.36 V (switch_slow_cold.csv)
Xcode0_4    tap4         CODE0_B  pair2       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.6 kOhm at 0.39 V (switch_slow_cold.csv)
Xcode0_5    tap5         CODE0    pair2       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.8 kOhm at 0.42 V (switch_slow_cold.csv)
Xcode0_6    tap6         CODE0_B  pair3       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2.0 kOhm at 0.46 V (switch_slow_cold.csv)
Xcode0_7    tap7         CODE0    pair3       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2.4 kOhm at 0.49 V (switch_slow_cold.csv)
Xcode0_8    tap8         CODE0_B  pair4       VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1.9 kOhm at 0.52 V (switch_slow_cold.csv)
Xcode0_9    tap9         CODE0    pair4       VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2.3 kOhm at 0.55 V (switch_slow_cold.csv)
Xcode0_10   tap10        CODE0_B  pair5       VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 3.0 kOhm at 0.59 V (switch_slow_cold.csv)
Xcode0_11   tap11        CODE0    pair5       VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 4.2 kOhm at 0.62 V (switch_slow_cold.csv)
Xcode0_12   tap12        CODE0_B  pair6       VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 4.8 kOhm at 0.65 V (switch_slow_cold.csv)
Xcode0_13   tap13        CODE0    pair6       VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 6.5 kOhm at 0.68 V (switch_slow_cold.csv)
Xcode0_14   tap14        CODE0_B  pair7       VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ 10.3 kOhm at 0.72 V (switch_slow_cold.csv)
Xcode0_15   tap15        CODE0    pair7       VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 12.8 kOhm at 0.75 V (switch_slow_cold.csv)

Xcode1_0    pair0        CODE1_B  quad0       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.3 kOhm at 0.29 V (switch_slow_cold.csv)
Xcode1_1    pair1        CODE1    quad0       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.5 kOhm at 0.36 V (switch_slow_cold.csv)
Xcode1_2    pair2        CODE1_B  quad1       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.8 kOhm at 0.42 V (switch_slow_cold.csv)
Xcode1_3    pair3        CODE1    quad1       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2.4 kOhm at 0.49 V (switch_slow_cold.csv)
Xcode1_4    pair4        CODE1_B  quad2       VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2.3 kOhm at 0.55 V (switch_slow_cold.csv)
Xcode1_5    pair5        CODE1    quad2       VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 4.2 kOhm at 0.62 V (switch_slow_cold.csv)
Xcode1_6    pair6        CODE1_B  quad3       VSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 6.5 kOhm at 0.68 V (switch_slow_cold.csv)
Xcode1_7    pair7        CODE1    quad3       VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 12.8 kOhm at 0.75 V (switch_slow_cold.csv)

Xcode2_0    quad0        CODE2_B  half0       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.5 kOhm at 0.36 V (switch_slow_cold.csv)
Xcode2_1    quad1        CODE2    half0       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2.4 kOhm at 0.49 V (switch_slow_cold.csv)
Xcode2_2    quad2        CODE2_B  half1       VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 3.1 kOhm at 0.62 V (switch_slow_cold.csv)
Xcode2_3    quad3        CODE2    half1       VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 12.8 kOhm at 0.75 V (switch_slow_cold.csv)

Xcode3_0    half0        CODE3_B  VDAC        VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2.4 kOhm at 0.49 V (switch_slow_cold.csv)
Xcode3_1    half1        CODE3    VDAC        VSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 12.8 kOhm at 0.75 V (switch_slow_cold.csv)

* ---------------------------------------------------------------- trim selection tree, TRIM3 at VFS
* PMOS switches sit near VFS (1.34 to 1.395 V), where a 6 um pfet is 1.2 to
* 1.4 kOhm at slow_cold (switch_slow_cold.csv). The four in series add about
* 5 kOhm to a 120 kOhm string.
* The n-well is tied to VFS, the highest node of the tree.
Xtrim0_0    trim_tap0    TRIM0    trim_pair0  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_1    trim_tap1    TRIM0_B  trim_pair0  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_2    trim_tap2    TRIM0    trim_pair1  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_3    trim_tap3    TRIM0_B  trim_pair1  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_4    trim_tap4    TRIM0    trim_pair2  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_5    trim_tap5    TRIM0_B  trim_pair2  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_6    trim_tap6    TRIM0    trim_pair3  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_7    trim_tap7    TRIM0_B  trim_pair3  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_8    trim_tap8    TRIM0    trim_pair4  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_9    trim_tap9    TRIM0_B  trim_pair4  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_10   trim_tap10   TRIM0    trim_pair5  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_11   trim_tap11   TRIM0_B  trim_pair5  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_12   trim_tap12   TRIM0    trim_pair6  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_13   trim_tap13   TRIM0_B  trim_pair6  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_14   trim_tap14   TRIM0    trim_pair7  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim0_15   trim_tap15   TRIM0_B  trim_pair7  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)

Xtrim1_0    trim_pair0   TRIM1    trim_quad0  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_1    trim_pair1   TRIM1_B  trim_quad0  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_2    trim_pair2   TRIM1    trim_quad1  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_3    trim_pair3   TRIM1_B  trim_quad1  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_4    trim_pair4   TRIM1    trim_quad2  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_5    trim_pair5   TRIM1_B  trim_quad2  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_6    trim_pair6   TRIM1    trim_quad3  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim1_7    trim_pair7   TRIM1_B  trim_quad3  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)

Xtrim2_0    trim_quad0   TRIM2    trim_half0  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim2_1    trim_quad1   TRIM2_B  trim_half0  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim2_2    trim_quad2   TRIM2    trim_half1  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim2_3    trim_quad3   TRIM2_B  trim_half1  VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)

Xtrim3_0    trim_half0   TRIM3    VFS         VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)
Xtrim3_1    trim_half1   TRIM3_B  VFS         VFS  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.4 kOhm at 1.34 V (switch_slow_cold.csv)

.ends dac
