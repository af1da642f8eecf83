=======================
dulsar design failures
=======================

Each note gives a failure met during design, its cause and its fix. The runs
named are schematic simulations unless a note says otherwise.

1 Comparator
============

1.1 Clamps storing a clipped stage
----------------------------------

A first row timing released the A2-input clamps together with the fall of AZ
and the latch-input clamps 50 ns later. The offset bench at typical, with the
DAC 0.2 V below VSH until the first code, gave CMP = 0 for every INN from
VSH - 400 mV to VSH.

Cause: once AZ falls the INN-side input capacitor sees VDAC, so stage 1
clips while the later clamps are still storing its output as the zero.

Fix: every clamp releases while AZ is still high. The SAR logic releases
the input clamps at 400 ns, the A2-input clamps at 450 ns and the
latch-input clamps at 500 ns, and AZ falls at 550 ns.

1.2 Tail current above budget
-----------------------------

One nfet of W 12 um, L 2 um mirrored from the 2 um BCMP diode gave 14.1 uA
instead of 12 uA at typical, so the preamplifier drew 28 uA against 24 uA.

Cause: the narrow-width effect of the 2 um diode.

Fix: each tail is six separate W 2 um, L 2 um units (24.8 uA for both
stages at typical).

1.3 Preamplifier gain at fast_hot
---------------------------------

With 100 kOhm loads the gain from the input to the latch input was 35 at
fast_hot, under the 40 that keeps the latch term of the residual below
0.4 mV.

Cause: res_high_po is about 325 Ohm per square, not 1 kOhm, and gm falls at
85 C.

Fix: 120 kOhm loads (w 0.35 um, l 120 um). Gain is 68 at typical, 97 at
slow_cold and 46 at fast_hot.

1.4 SR latch at the operating point
-----------------------------------

The NOR SR latch sat at its metastable point after .op and drew about
47 uA until the first decision.

Cause: nothing set its state before the first strobe.

Fix: AZ clears the SR latch through one nfet, so CMP is 0 during auto-zero.

1.5 Wrong latch decisions at the default tolerance
--------------------------------------------------

With reltol 1e-3 and a 0.2 ns print step the latch took wrong decisions with
24 mV at its inputs.

Cause: the solver's tolerance, not the circuit. The same decision was right
at a 0.05 ns maximum step.

Fix: the offset and resolve benches set reltol to 1e-4.

1.6 Clamp switches at slow_cold
-------------------------------

Clamp levels near 1.0 V can't be reached at slow_cold: the switch table
gives 400 MOhm per um for an nfet and 170 kOhm per um for a pfet there.

Cause: thresholds of 0.62 to 0.66 V (nfet) and -1.15 V (pfet) at -40 C and
1.62 V.

Fix: PMOS clamps at VCMP = 1.2 V (input and A2-input clamps) and
VCML = 1.3 V (latch-input clamps), with NMOS input stages at those levels.
Their on-resistance at slow_cold is 33 kOhm and 21.6 kOhm.

1.7 Storage nodes beyond the rails
----------------------------------

In a whole-column conversion at typical the latch inputs reached 2.42 V and
2.25 V and out2_n 2.22 V, up to 0.6 V above VDD, where the drains of the
latch-input clamps forward-bias into their n-well.

Cause: two parts added up. A saturated stage 2 drops nothing across one
load, so the latch input sits at VCML + 0.72 V = 2.02 V for as long as the
stage saturates. On top of that the StrongARM's reset edge kicks the
on-side input gate by about 0.4 V, because that node and out2 move
together and weigh only about 12 fF.

Fix: anti-parallel nfet diodes (W 4 um, L 0.5 um) across each stage's
outputs hold the saturated swing to 0.25 to 0.45 V a side, and a 50 fF MIM
from each out2 to VSS takes the kick. The excursion bench keeps every
floating storage node and stage output within 200 mV of the rails
(own row storage_nodes_in_rails).

1.8 Planted clamp fault not caught by the resolve bench
-------------------------------------------------------

With the stage-1 clamps held on through the comparison phase, the first
input-edge resolve bench still decided every case right down to 3 ns of
strobe delay.

Cause: every 6 mV overdrive followed an opposite 4-LSB decision, so the
input's edge always had the final input's sign. A comparator that passes
only edges through its clamped input capacitors decides those cases right.

Fix: the bench also makes two 6 mV decisions after a 4-LSB decision of the
same sign, at the product's strobe, where the edge runs against the final
sign. The faulty copy gets those wrong and prints no figure.

1.9 Latch offset over the gain, not switch injection
----------------------------------------------------

The residual offset was to come from switch charge injection alone, with the
latch offset (15 mV sigma in the design review's case 10) over the gain as a
smaller term. The residual bench at fast_hot (40 samples, schematic) split
the 0.196 mV sigma into 0.0023 mV of injection, 0.00008 mV of incomplete
storage and 0.194 mV of latch offset over the gain.

Cause: the latch's own offset is 9.6 mV sigma and is divided by a gain near
50. The only injection that no later stage stores is the latch-input
clamps', which sits beside the latch offset and is divided by the same gain,
so their ratio (about 85) does not depend on the gain. Loads of 150 kOhm
(gain 69) and input pairs of W 16 um (gain 21) moved both terms together.

Fix: none in this architecture. Storing the latch's offset as well would be
an architecture change for review. The residual meets the specification's
2 mV sigma by a factor of five, and the split is printed as two stretch
rows (residual_injection, residual_rest).

1.10 Offset search decisions hidden by the SR latch's clear
-----------------------------------------------------------

The first netlist of the latch offset search would have given the logic a
CMP of 0 at every search decision.

Cause: the SR latch behind the StrongARM was cleared while AZ was high, to
keep it out of its metastable point after power-up, and the offset search
decides while AZ is still high.

Fix: the SR latch is cleared while REL2 is low, through a local inverter,
when the latch-input clamps are closed and no strobe runs.

2 DAC
=====

2.1 Trim switches near the ladder top
-------------------------------------

With VFS just above the ladder's top (about 0.75 V) the trim switches sit
at 0.75 V, where the slow_cold table gives 83 kOhm (nfet) and 28 MOhm (pfet)
per um, against 3.5 kOhm for the nfet at typical. The span would then move
with the corner.

Cause: switch conduction at slow_cold.

Fix: VFS = 1.4 V and a 4-level PMOS tree (W 6 um) whose n-well is tied to
VFS. The TRIM bits drive it directly, so no decoder is needed.

2.2 Ladder settling
-------------------

A ladder drawing 3 uA did not settle to 0.05 LSB within 22 ns at slow_cold,
and a 4 kOhm unit took 23.4 ns.

Cause: the trim string dominates the tap resistance once VFS is 1.4 V, and
the 1 kOhm reference pin adds a 10 ns tail.

Fix: a 2.5 kOhm unit. The ladder draws 7.1 to 11.9 uA from VFS (10 to 17 uW),
against 2 uW in the power budget.

2.3 Sheet resistance of res_high_po
-----------------------------------

Resistors sized for 1 kOhm per square came out three times too short.

Cause: the kit's model gives about 325 Ohm per square for the body plus a
head resistance (526 Ohm + 471 Ohm/um of length at w 0.69 um, typical).

Fix: lengths set from that fit.

2.4 Node names equal to port names
----------------------------------

The first ladder run gave negative spans at trims 0 to 7.

Cause: internal nodes trim0 to trim15 were the TRIM0 to TRIM3 ports,
because SPICE names are not case-sensitive.

Fix: the nodes are named trim_tap0 to trim_tap15.

2.5 Solver noise in the ladder bench
------------------------------------

The default tolerance left about 0.02 LSB of noise in the DNL.

Cause: VDAC carries no DC current, so reltol 1e-3 lets it settle only within
about 0.5 mV.

Fix: the ladder bench sets reltol 1e-6 and vntol 1e-9.

2.6 Tap tree at the top taps after VFS was raised
-------------------------------------------------

With VFS at 1.49 V the dac_settle bench took 25.6 ns at slow_cold against
the 22 ns budget. The slowest step was code 14 to 15 at trim 15.

Cause: tap 15 sits at 0.748 V there, where the slow_cold switch table gives
an nfet about 64 kOhm per um instead of 27 kOhm at 0.708 V, so the four 2 um
switches in series put about 128 kOhm ahead of the 60 fF load. Widening the
whole tree to 4 um helped trim 15 (20.3 ns) but slowed trim 0 (25.3 ns),
because each code step recharges the tree's nodes from the ladder.

Fix: each tree switch is sized for the highest tap that it passes at
slow_cold and trim 15: 5 um on the path to tap 15, 2 to 3 um for taps 12 to
14, 1.5 um for taps 8 to 11 and 1 um for the lower half (56 um in all, 60 um
before). Settling is 17.0, 15.1 and 14.2 ns at slow_cold, typical and
fast_hot, and the ladder's DNL, span ratios and LSB at trim 8 are unchanged.

3 Tester
========

3.1 Swapped polarity hidden by clipping
---------------------------------------

A column whose codes fall with charge reads two equal codes when it clips at
0 or 15, which the order check alone lets through.

Cause: two test charges only.

Fix: a reading of the 1474 e- charge below code 7 raises a polarity error,
because a column that the trim can reach reads code 8 or more there at every
trim. A falling column that reads 15 at both charges at every trim still
looks like a column above the trim range, and the search then ends at trim
15 without a split.

4 Column
========

4.1 Simulation time
-------------------

The first whole-column convert run took 183 s of CPU for 28.5 us at
typical, 64 s per 10 us against a budget of 60 s.

Cause: the default sparse solver. A 3.3 us section took 21.6 s with it and
11.9 s with KLU, at the same 3395 time points.

Fix: the column's fixture selects KLU for transient runs. KLU is not used
for .noise.

4.2 Logic silent when its library is not found
----------------------------------------------

The trim search's first decks read code 0 for every charge while the convert
bench, run by the sign-off command, converted correctly.

Cause: ngspice fills in an environment variable in an .include path but not
in a model card, so d_cosim was handed the literal path
``$ROOT/build/sar_cosim.so``. It printed an error, left every logic output
at rest and let the transient go on.

Fix: the deck writer inlines the project's includes and fills in the root
itself. Every column deck now requires one VALID pulse per row and exits
with an error otherwise.

4.3 Injection capacitance from a ringing current
------------------------------------------------

The current integral of the VINJ step gave 4.7 fF and then 0.29 fF for a
2.65 fF capacitor.

Cause: the first row after power-up starts DIODE far from its reset level,
and trapezoidal integration rings in the capacitor current after the reset
edge, with an amplitude far above the step's own current.

Fix: the calibration step is taken in the second row, and the calibration
deck uses Gear integration. It measures 2.656 fF at typical against 2.645 fF
for the kit's capacitor.

4.4 Zero-charge reading of the first rows
-----------------------------------------

The first convert run read VSH 25 mV below VZ for the zero-charge row, which
was the second row after power-up, while the 50 e- row that followed was
within 1 mV of its ideal level.

Cause: the pixel starts from its operating point, not from its reset level,
so the first row's clamp stores a wrong reference.

Fix: the convert bench and the trim decks convert nothing in their first row
(the convert bench in its first two rows).

4.5 Front-end gain against the DAC at trim 8
--------------------------------------------

With VFS at 1.4 V the convert bench read codes 12 to 14 one high at trim 8.

Cause: the front end gives 24.6 mV per 100 e- at typical, and the DAC's LSB
at trim 8 was 23.5 mV, 4.6% less.

Fix: VFS is 1.45 V, which gives a DAC LSB of 24.57 mV at trim 8 and leaves
the ladder's ratios, and so its DNL and trim steps, as they were.

4.6 Noise bench at the extreme corners
--------------------------------------

The noise bench gave 260 e- at slow_cold and 214 e- at fast_hot, with a
charge gain 50 times below typical.

Cause: DIODE's DC level was taken from an operating point with RST on and
forced through 1 GH, and the small error of that level drove the open-loop
pixel amplifier to a rail.

Fix: the 1 GH inductor now closes the pixel's DC loop from OUT to DIODE.
The estimate is 42.4, 42.8 and 41.6 e- at typical, slow_cold and fast_hot.

4.7 Latch-input clamp level in the column fixture
-------------------------------------------------

The column fixture drove VCML at 1.2 V while the comparator was designed and
checked with its latch-input clamps at 1.3 V.

Cause: the fixture was written before the comparator's levels were chosen.

Fix: the fixture drives VCML at 1.3 V, as the comparator's own benches do.

4.8 Row timing of the front_gain bench
--------------------------------------

The front_gain bench raised RST for 50 ns, where the SAR logic raises it for
100 ns, and its other phases also differed from the logic's. With the
logic's timing the zero-charge reading moved by up to 5 mV.

Cause: the bench was written from an early draft of the row timing.

Fix: the bench uses the logic's row timing, as the lag bench does.

4.9 Non-monotonic readings in the transition search
---------------------------------------------------

The first transition searches on the trimmed column stopped with a
non-monotonic transition 15: 1475.4 e- read 15 and 1476.9 e- read 14.

Cause: the first charge of the group followed a 118 e- row and the others
followed about 1500 e-, and the front end's memory of about 0.3% moved the
reading by about 4 e-.

Fix: each group of a search run is led by a row at its bracket's lower
edge, whose code is not used.

4.10 Column decks without the gmin setting
------------------------------------------

After the pixel's dark-drift fix the convert bench at typical read nine codes
one low (codes 7 to 15), with VSH at zero charge 9.2 mV below VZ.

Cause: the pixel's own benches set gmin to 1e-18 S (note 5.13), but the
column's fixture still ran with ngspice's 1 pS, which now drove DIODE by
about 20 e- within a row against a reset balance no longer tuned to it.

Fix: the fixture sets gmin to 1e-18 S as well. Convert at typical then
reads every code right, with VSH at zero charge 1.0 mV below VZ.

4.11 Scratch runs without the kit's spinit
------------------------------------------

A deck run by hand from the sign-off command's header gave an LSB of
22.9 mV at slow_cold, where the sign-off run gave 24.9 mV.

Cause: ngspice read no .spiceinit, so the kit's compatibility setting
(ngbehavior=hsa) was missing.

Fix: runs made by hand copy the kit's spinit beside the deck as .spiceinit,
as the sign-off command does.

4.12 Running column decks stopped by a rebuilt logic library
------------------------------------------------------------

Three runs of ``make sweep``'s bench stopped at once with ngspice exiting on
a segmentation fault (exit -11) in the middle of a column run.

Cause: ``make cosim`` rebuilt ``build/sar_cosim.so`` while the runs had it
mapped, and the copy overwrote the file in place.

Fix: the new library is copied beside the old one and renamed over it, so
a running deck keeps the file that it loaded.

4.13 Flow stopped under a parallel make
---------------------------------------

With the three configurations run side by side from ``make signoff``, the
sign-off run of ``.ci/run`` gave no figure for any of the logic's flow
rows: the stock flow stopped at once, finding no rule for its floorplan's
SDC.

Cause: the flow's make inherited MAKEFLAGS from the parallel make that
started the sign-off, and ran its own steps out of order.

Fix: ``benches/sar_flow.py`` starts the flow without the parent's make
variables (MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEFILES).

5 Front end
===========

5.1 S/H auto-zero against the pixel's clamp and reset
-----------------------------------------------------

A third of the sampled charge leaked at typical (VSH 0.27 V for an expected
0.37 V).

Cause: AZ_SH falls on the clock edge on which CLAMP and RST rise, and these
pull COL by the whole signal within a nanosecond while the auto-zero switch
still conducts.

Fix: Cs leaves COL when AZ_SH falls and sits on VCLAMP from the transfer
on. A 100 kOhm res_high_po in the sampling path gives the plate an 11 ns
time constant, and an RC on the gate of the transfer plate switch puts the
plate on VCLAMP about 4 ns after the auto-zero switches open.

5.2 Pixel reset loop phase margin
---------------------------------

The reset loop had 48 degrees of phase margin at slow_cold.

Cause: the reset level is 0.87 to 0.89 V at slow_cold, where an NMOS switch
with its gate at 1.62 V and a standard PMOS both barely conduct, so the
switch resistance into DIODE made a second pole near crossover.

Fix: a transmission gate whose PMOS is a pfet_01v8_lvt, driven through an
inverter inside the pixel. The margin is 96.8, 95.1 and 96.6 degrees at
typical, slow_cold and fast_hot.

5.3 Drift of the pixel output after reset
-----------------------------------------

The zero-charge reading was about 2 LSB with a 500 fF clamp
capacitor.

Cause: after RST opens, the switch's charge injection on DIODE is amplified
by the pixel and OUT settles with a time constant of about 200 ns. What is
left at the clamp's release is read in the next frame as signal.

Fix: Cclamp of 200 fF (clamp division about 0.6) and a reset PMOS sized to
balance the NMOS's injection at typical. VSH at zero charge is +3.0, +12.4
and +2.0 mV at typical, slow_cold and fast_hot, so slow_cold still misses
the 0.15 LSB budget (zero_charge_offset is on the pending list).

5.4 Pixel gain spread
---------------------

With M1 at W 0.42 um and L 0.15 um the conversion gain at fast_hot fell to
0.80 of typical, the edge of the trim range.

Cause: short-channel output conductance.

Fix: L 0.18 um. The LSB at the comparator is 24.25, 26.44 and 21.84 mV at
typical, slow_cold and fast_hot (front_gain bench), 1.09 and 0.90 of
typical.

5.5 OTA output at VZ
--------------------

The folded cascode's DC gain was 43 dB with its output at 0.25 V.

Cause: the NMOS sink and cascode share 0.25 V at the lowest output level.

Fix: 1 uA output branches, weak-inversion cascodes (W 4 um, L 1 um), wide
sinks and a 75 kOhm drop from the sink gate to the cascode gate. The gain
is 470 at 0.25 V and 2000 at 0.65 V (typical), and the stand-alone S/H gain
is 1.994, 1.996 and 1.992 at the three corners.

5.6 Noise
---------

The ENC estimate is about 42 e- at every corner against the 30 e- stretch
row.

Cause: flicker and thermal noise of M1 (0.42 x 0.18 um) at the pixel's
output, which the correlated double sampling over 1.3 us does not remove
above about 100 kHz.

Fix: none yet. The stretch row is printed as missed.

5.7 Image lag from the S/H auto-zero
------------------------------------

The trim search never found a split: 1526 e- read in the row after 1474 e-
gave a VSH only 1.2 mV above 1474 e- read after an empty row, where 12.7 mV
was due. A fit of VSH to the present and the previous charge gave a lag of
-3% of the previous charge in the whole column at typical.

Cause: HOLD falls on the clock edge on which AZ_SH rises. The zero switch
shorts the held VSH (up to 0.63 V) onto SUM, and Cs carries that jump onto
the plate while the hold switch still conducts for about half a nanosecond.
The charge that leaves the plate for VCLAMP is missing when SUM settles, so
the new sample comes out low in proportion to the previous VSH. DIODE at the
end of RST and OUT at the clamp's release carried no memory.

Fix: the two zero switches are driven from AZ_ZERO, which follows AZ_SH
through 100 kOhm and 40 fF, so they close 3 to 4 ns after the hold switch
has opened. A diode-connected nfet discharges AZ_ZERO within about 1 ns of
AZ_SH falling, so auto-zero still ends before the plate moves. The lag bench
gives -0.26%, -0.20% and -0.09% at typical, slow_cold and fast_hot. About
-0.25% is left at typical, from the kick that still reaches COL while the
plate is connected.

5.8 Time step near the auto-zero edge
-------------------------------------

With ngspice's default step the lag bench read -9.4% before the fix, against
-4.4% with a 0.2 ns maximum step, and the zero level moved by up to 5 mV.

Cause: the auto-zero switches open within a nanosecond of the plate switch
moving, and a coarse step misplaces the edges against each other.

Fix: the lag bench runs with a 0.2 ns maximum step. The column benches use
2 ns, which after the fix gives a lag of -0.06% in the whole column.

5.9 Zero-charge offset at slow_cold
-----------------------------------

VSH at zero charge was +11.2 mV at slow_cold (0.42 LSB) against 0.15 LSB in
the error budget. The tester then took the offset up as gain, and the gain
after trim at slow_cold was 105.3 e-/LSB.

Cause: the reset transmission gate was balanced on DIODE at typical only. At
slow_cold the reset level is 0.87 V, where the NMOS half with its gate at
1.62 V does not conduct and gives only its overlap kick, while the LVT
PMOS's channel charge halves. The net step on DIODE after RST opens was
-1.35 mV at typical and -3.10 mV at slow_cold, which the pixel turns into
29 and 77 mV of output drift, and the clamp's release catches part of it.
A width change moves both corners together.

Fix: the NMOS half is removed. An LVT PMOS dummy of half the switch's
channel (W 0.42 um, L 0.35 um, on DIODE, gate on RST) takes back the
switch's charge at every corner, and an NMOS dummy equal to the clamp switch,
driven by a local inverter, takes back the clamp's charge on CLN. VSH at zero
charge is +0.4, 0.0 and -5.0 mV at typical, slow_cold and fast_hot
(front_gain bench, with the logic's own row timing).

5.10 Gain lost to the reset dummy
---------------------------------

The dummy's channel adds about 1.2 fF to DIODE, and the LSB at the
comparator fell by 7.8% (convert bench: 23.39 mV at typical, 25.37 mV
before). The convert bench then read 13 codes low at trim 8.

Cause: the DAC's reference had been matched to the earlier front-end gain.

Fix: the S/H keeps its gain of 2, and VFS is 1.395 V, which gives a DAC LSB
of 23.39 mV at trim 8 at typical. Cutting Cf to 46.5 fF would have restored
the LSB but made the S/H gain 2.15.

5.11 Leakage on DIODE at fast_hot
---------------------------------

VSH at zero charge is -5.0 mV at fast_hot, outside the budget of 3.5 mV.

Cause: the p+ junctions of the reset switch and its dummy leak into DIODE at
85 C and raise it by about 0.3 mV per microsecond, which the pixel reads as
a negative charge. The bench's diode has no leakage of its own to compare.

Fix: none at the time. The cause given here was wrong, and notes 5.13 to
5.16 give the real one and its fix.

5.12 Lag figure at slow_cold
----------------------------

The lag bench gives -0.33% at slow_cold after the offset fix (sign-off run),
against +-0.3% in the project's own row (-0.20% before).

Cause: the bench fits VSH linearly in the charge and the previous charge, so
the curvature of the conversion enters the figure. The old pixel was
compressive at slow_cold and the new one expands, because the dummy's channel
thins as DIODE falls. In scratch runs fitted with a square term as well, the
old design gave -0.30% and the new reset -0.29%. The memory itself is the
auto-zero kick of 5.7, which is unchanged.

Fix: none at the time. Notes 5.21 and 5.22 give the fix of the memory and
of the figure.

5.13 Dark drift of DIODE
------------------------

With RST off and no charge, DIODE rose 22 e- per 1.3 us at typical (15 at
slow_cold, 30 at fast_hot), about 430 e- over the 25.6 us frame of a 16-row
rolling shutter. Its weak temperature dependence did not fit the junction
leakage that note 5.11 gave as the cause.

Cause: ngspice puts gmin (1 pS by default) across every junction. The reset
switch's source and both sides of its dummy are p+ diffusions in an n-well
at VDD, so three gmin conductances fed DIODE with about 1 pA each. The kit's
own terms were measured per device: gate tunnelling and GIDL are off in the
models, the channels carry 1e-18 A or less, and the junction terms give
0.35 fA at typical and 169 fA at fast_hot.

Fix: every pixel and column deck sets gmin to 1e-18 S, far below the kit's
junction leakage. The dark bench (own row dark_drift, 10 e- over 25.6 us)
now gives 0.03, 0.00 and 9.1 e- at typical, slow_cold and fast_hot.

5.14 Reset balance tuned against the simulator's leakage
--------------------------------------------------------

With gmin lowered, VSH at zero charge became +6.2, +4.6 and +1.7 mV at the
three corners (front_gain, previous pixel).

Cause: the reset and its dummy left a -1.75 mV step on DIODE at typical,
and the gmin drift over 1.3 us had offset that step in the reading.

Fix: the reset switch is two fingers with the dummy between them, sharing
DIODE's diffusions. The step is within 0.07 mV at every corner.

5.15 Junction leakage at fast_hot
---------------------------------

With gmin lowered, the kit's junction leakage of the reset switch and its
dummy still gave about 27 e- per frame at fast_hot.

Cause: each device had its own p+ diffusions on DIODE, whose free edges
leak about 48 fA per um at 85 C.

Fix: one strip OUT, reset_a, DIODE, dummy, DIODE, reset_b, OUT, so each
DIODE diffusion lies between two gates. The leakage is about 56 fA, 9.1 e-
per frame at fast_hot. The longest integration time within 0.1 LSB is then
28 us at fast_hot, just over the frame.

5.16 Zero-charge offset at fast_hot after the gmin fix
------------------------------------------------------

After notes 5.13 to 5.15 VSH at zero charge was -0.46, -1.72 and -4.13 mV
at typical, slow_cold and fast_hot (front_gain).

Cause: the charge that the clamp and select switches leave on CLN and COL at
the read (the select switch carries more at 1.98 V), and the S/H's own
pedestal of about -1.6 to -2.0 mV.

Fix: the clamp's dummy is W 0.70 um instead of an equal copy of the clamp.

5.17 Dark bench window
----------------------

The first dark runs took the frame from the fall of SEL, and that edge's
kick settled inside the window (7.3 e- at fast_hot instead of 9.1 e-).

Fix: the frame starts 700 ns after SEL opens.

5.18 Noise attempt with too much gain
-------------------------------------

M1 at W 0.84 um, L 0.36 um gave an ENC of 27.5 e- but an LSB of 33.3 mV at
typical, which takes VSH past its 0.70 V window at full scale.

Cause: the longer channel raised the pixel's gain from 24 to 62.

Fix: a wider gate, whose Miller capacitance brings the LSB back. M1 is
W 1.9 um, L 0.3 um, with an LSB of 23.2 mV at typical and an ENC estimate of
27.1, 24.9 and 29.4 e- at the three corners (noise bench, estimate from
.noise).

5.19 Lag figure moved by tiny junction changes
----------------------------------------------

Leaving the contact off one DIODE diffusion of the reset strip cut the
fast_hot drift to 8.0 e- but moved the lag figure at slow_cold from -0.19%
to -0.29%. A change of 0.015 um2 of junction cannot do that physically.

Cause: the lag bench's figure moves by about 0.1% with such changes and with
its time step (0.2 ns against 0.1 ns changed it by 0.02% on the previous
pixel).

Fix: the contacted strip is kept, and the lag figure was changed to compare
rows of equal charge (note 5.22).

5.20 S/H pedestal set by the order of two switches
--------------------------------------------------

A dummy on the S/H plate and a wider sample switch cancelled the transfer's
pedestal in front_gain (+0.5, 0.0 and +1.2 mV at the three corners, from
-2.0, -0.7 and -3.0 mV) but not in the column (-2.6 mV at typical, -4.7 mV
at fast_hot). A slower opening of the zero switches gave -7.3 mV in the
column at fast_hot.

Cause: the sample switch opens on AZ_SH's edge and the zero switches about
1 ns later, while the OTA still carries the sample switch's charge onto SUM,
so how much of it arrives depends on sub-nanosecond timing that differs
between the pulse sources of front_gain and the logic's buffers.

Fix: neither change was kept (note 5.21).

5.21 Auto-zero kick and hold overlap at the row start
-----------------------------------------------------

At typical with trim 8, charges of k x 100 + 25 e- converted one code low for
11 of 16 values, and every transition sat 20 to 40 e- late. VSH at zero
charge was 3.45 mV below tap 0 in the column, while front_gain read
+0.4 mV.

Cause: HOLD falls as AZ_SH rises. The sample switch closed while the hold
switch was still opening, so COL was tied for a moment to VCLAMP through the
plate, and a few nanoseconds later the zero switches shorted the held VSH
onto SUM, whose kick Cs carried onto COL. The pixel's floating clamp node
kept part of both. The ladder's return current through the VZ pin was ruled
out: tap 0 and the S/H's reference are the same node, and 9.3 uA forced
into the pin moved the zero-charge VSH by 0.05 mV.

Fix: a second sample switch (sample_late) in series, driven from AZ_SH
through 100 kOhm and 300 fF, joins the plate to COL 20 to 30 ns after the row
starts. The sampling instant is unchanged. VSH at zero charge is then
0.25 mV above VZ at typical (convert, with the previous pixel).

5.22 Lag figure with curvature
------------------------------

The lag bench fitted VSH linearly in the charge and the previous charge, so
the conversion's curvature entered the figure (note 5.12).

Fix: the figure is the largest of three differences between rows of equal
charge and different previous charge, per unit of the previous charge's own
VSH step. The S/H before the fix of note 5.21 reads -0.22% at slow_cold with
it.

5.23 Clamp dummy sized against a pedestal that was removed
-----------------------------------------------------------

With the pixel's clamp dummy at W 0.70 um and the S/H's late sample switch,
both made in the same round, the trimmed column put transition 1 at 81 e- at
fast_hot, 92.5 e- at typical and 97.5 e- at slow_cold, against 100 +- 10 e-.

Cause: the dummy had been widened to cancel about -2 mV of S/H pedestal,
which the late sample switch removed at the same time, so the zero moved by
the dummy's extra charge.

Fix: the dummy equals the clamp (W 0.42 um). front_gain then reads +2.7,
+2.7 and +0.8 mV at typical, slow_cold and fast_hot.

5.24 Zero of VSH spread by the OTA's offset
-------------------------------------------

The model bench's six mismatch samples of the front end gave the level of
VSH at zero charge a spread of 9.5, 8.1 and 10.4 mV sigma at typical,
slow_cold and fast_hot, about 40 e- on every transition, and the tester's
trim at code 15 turned it into 3.3 % sigma of gain error (model bench, 1000
columns). Each device's threshold shifted by its own sigma, one at a time,
gave 5.8 mV from the OTA (input pair 4.2, PMOS mirror 3.8, folding sinks
1.5 mV) and 5.0 mV from the pixel's reset switches and their dummy, with
0.4 mV from the S/H's switches (typical, schematic).

Cause: the auto-zero shorted VSH to SUM, so Cf held no charge and the OTA's
input offset reached VSH once.

Fix: Cf's bottom plate sits on VZ through the auto-zero and joins VSH on the
same phases as the input plate joins VCLAMP, so Cf stores the offset. The
three new switches are copies of existing ones. The spread fell to 5.2, 2.7
and 5.3 mV sigma, and every front-end row stayed met at the three corners
(model and front-end benches, schematic).

5.25 Reset kick read as signal
------------------------------

With the OTA's offset stored, the pixel's reset switches gave nearly all of
the remaining spread of the zero (5.0 mV sigma at typical).

Cause: under mismatch the reset switches and their dummy no longer cancel
each other's charge, and the output node settles in about 96 ns. The clamp
opened 200 ns after reset, while about 12 % of the kick was still arriving,
so the rest was read as signal.

Fix: the clamp is held one cycle longer and opens with SEL, 300 ns after
reset. Every front-end row and the convert bench stayed met. With note 5.26
as well, the six samples of the model bench give the zero 1.1, 1.0 and
2.2 mV sigma at typical, slow_cold and fast_hot, and the gain spread after
trim over 1000 model columns is 1.5, 1.5 and 1.7 % (sign-off run, model
bench).

5.26 OTA cascode out of saturation at fast_hot
----------------------------------------------

The headroom bench, run at fast_hot while the S/H was changed, gave the
OTA's diode-side PMOS cascode a margin of -121 mV. The headroom row was held
at slow_cold alone, on the belief that headroom is smallest there, so no run
had judged it at fast_hot.

Cause: with its gate at VSS the cascode's source sits one PMOS gate voltage
above ground, while the mirror's diode holds its drain one gate voltage
below the supply. Above a supply of about twice the gate voltage (1.98 V
with ff devices at 85 C) the drain is above the source.

Fix: the diode side has no cascode, and the headroom row is held at every
corner (smallest margin 30.7 mV, the folding sinks at fast_hot). The
systematic offset of the mirror's unequal drains is stored on Cf with the
rest. The S/H loop's phase margin stayed at 71 deg or more.

5.27 Mismatch draws moved by new devices
----------------------------------------

A first version of the S/H change placed its new switches ahead of the
amplifier in the netlist, and the same six seeds then gave other OTA
offsets (seed 106: 8.8 mV before, -12.0 mV after), so the before and after
figures compared different dies.

Cause: the kit draws each device's mismatch in netlist order.

Fix: the new switches follow the amplifier. The same seeds then give the
same OTA offsets to within 0.04 mV. A deck run outside the sign-off command
also draws other dies from a seed, because the command's own start-up file
sets ngspice's behaviour, so samples are compared only within one deck
version and one command.

5.28 Reset loop at ss, -40 C and 1.98 V
---------------------------------------

The reset loop's phase margin was 48.2 degrees at ss, -40 C and 1.98 V
(pixel_loop bench, crossing slow_cold_high_supply), against 68.2 degrees at
slow_cold, which differs from it in the supply alone.

Cause: the reset switch's n-well sits at VDD. At the reset level of 0.743 V
its source-to-well voltage rose from 0.88 to 1.24 V and its threshold from
0.689 to 0.747 V, above its gate drive, so the two fingers gave 438 kOhm
instead of 190 kOhm. With DIODE's 17.4 fF the switch's pole fell from 47 to
21 MHz, below the crossover of 26 MHz. M1's gm rose only from 61.4 to
64.6 uS, and the output resistance fell from 1.18 to 1.14 MOhm (the load's
own rose from 22 to 27 MOhm), so the loop's gain stayed at 37.3 dB.

Fix: a res_high_po of W 0.35 um, L 10 um (10.9, 9.9 and 11.7 kOhm at
typical, fast_hot and slow_cold_high_supply) between OUT and Cclamp's bottom
plate. Clamp and select are closed during reset, so Cclamp is most of OUT's
load, and the resistor gives the loop a zero near 70 MHz. Of OUT's 10 fF
wire estimate, 5 fF moved to the bottom plate's side. Widening the switch
and its dummy (W 0.84 um, 64.5 degrees) or adding 100 fF on OUT (51.3
degrees) was tried in scratch runs of the same bench. The first adds
capacitance, leakage and kick to DIODE, and the second gains little because
the crossover then falls towards the switch's pole.

The margin is now 110.4, 90.2 and 109.7 degrees at typical, slow_cold and
fast_hot, and 68.4, 110.4, 81.0 and 120.1 degrees at slow_cold_high_supply,
fast_hot_low_supply, slow_low_passives and fast_high_passives (pixel_loop).
The ENC estimate fell from 27.1, 25.0 and 29.4 e- to 26.9, 24.8 and 29.1 e-
at typical, slow_cold and fast_hot (noise bench). The bench takes the
pixel's noise at COL up to 1 GHz, and in readout the resistor adds to the
select switch's resistance in the low-pass from OUT to COL. The noise
density at COL is 2 % lower at 10 MHz and unchanged below 300 kHz (typical).
The step per 100 e- fell by 0.2 to 0.3 % (front_gain: 22.94, 23.52 and
21.83 mV), and the LSB at the comparator is 23.05 mV at typical (convert,
comparator core as schematic). The dark drift at fast_hot reads 9.14 e-
against 8.47 e- before (dark bench), although nothing on DIODE changed.
Every other front-end row stayed met. All figures are from the schematic.

6 Layout
========

6.1 Generated devices edited in place
-------------------------------------

The first extraction of the drawn core showed every MOS device at W 2 um,
L 2 um, and LVS failed.

Cause: Magic's gencell edits an existing instance of the same name, and
every device cell was generated through one instance name, so each call
rewrote the cells made before it.

Fix: every gencell call gets its own instance name.

6.2 Via enclosure lost to rounding
----------------------------------

KLayout and Magic reported metal 1 and metal 2 enclosure errors of 0.005 um
at the resistor jumpers' vias.

Cause: each edge of a via and of its pad was snapped to the 5 nm grid on its
own, so a centred pad could lose 5 nm on one side.

Fix: the script snaps the centre first and draws both shapes about it.

6.3 Capacitor landing pads near the plates
------------------------------------------

The first layout failed capm.2b and capm.11: the metal 3 pad under the via 3
of each top plate lay 0.6 um from the bottom plate.

Cause: MIM rules keep unrelated metal 3 1.2 um from a bottom plate and
1.34 um from the top plate.

Fix: the top plate's metal 4 rises to a landing pad 1.6 um above the bottom
plate.

6.4 Preamplifier gain lost to wiring
------------------------------------

The first extracted core gave a preamplifier gain of 55 at typical and 38 at
fast_hot, against 77 and 53 on the schematic (core_gain bench), under the 40
that keeps the latch term of the residual below 0.4 mV.

Cause: the wiring of the floating nodes divides the signal at each coupling
capacitor. Each capacitor pair was placed far from the devices on its top
plate, and the clamps put every floating node into both wiring channels.

Fix: each capacitor pair sits under the devices on its top plates, the
clamps are drawn upside down so the floating nodes stay in the lower channel
with the gates they drive, and the tracks beside a floating node are kept
empty. The extracted core gives 64, 91 and 44 at typical, slow_cold and
fast_hot.

6.5 Load straps against capacitor straps
----------------------------------------

With the comparator's kickback capacitors added, no position of the load
resistors within 11 um of their stage kept the resistors' metal 3 straps
clear of the capacitors' straps.

Cause: both kinds of strap ran on metal 3 through the upper channel.

Fix: the loads reach their tracks on metal 4 straps, which pass over the
capacitors' metal 3. Only the metal 3 landing pads are checked against the
metal 3 straps, and the script tries the loads at small shifts from their
stage until none meet.

6.6 Diffusion far from a substrate tap
--------------------------------------

Magic's full rules flagged n-diffusions of the tail array more than 15 um
from a p-tap (LU.2).

Cause: taps stood only between device groups, and the tail array is 46 um
long.

Fix: the row inserts a tap wherever 12 um have passed since the last one.

6.7 Latch offset of the drawn core
----------------------------------

On the extracted core the residual bench at fast_hot gives a latch offset of
-39.9 mV mean and 18.6 mV sigma at the latch inputs (40 samples), against no
mean and 9.6 mV sigma on the schematic. The residual offset has a mean of
+0.97 mV and a sigma of 0.354 mV, which still meets the specification's
2 mV.

Cause: the wiring channels give the latch's decision and drain nodes tracks
of different lengths and neighbours, so their capacitances differ, and the
StrongARM's regeneration weighs that difference like an offset.

Fix: the column layout (datasheet section 4.6) draws the latch rows as
mirror images about the column's centre line. Its extraction gives the
drain nodes 2.53 and 2.49 fF of wiring and the decision nodes 7.63 and
7.25 fF, where only the crossing of the decision nets differs from side to
side (run of ``signoff run signoff/comparator.toml``). The residual bench
has not yet been run on the column layout, so its latch offset is not yet
measured.

6.8 Step capacitors in the one-row drawing
------------------------------------------

When the netlist gained the ten step capacitors, the one-row script placed
them at the end of its row, and DRC failed there with 10 m1.2 and 20 m2.2
errors in KLayout and 60 met1.2 and 40 met2.2 errors in Magic.

Cause: the source and drain of a step capacitor are one net, so both stubs
of a 0.42 um unit met one track, with their via pads 0.12 um apart.

Fix: the column layout joins the pads of one net that lie closer than the
metal spacing, and cuts one via where two would crowd.

6.9 Stubs crossing in a shared channel
--------------------------------------

The first extraction of the column layout shorted VSS to AZ and DECISION_P
to DECISION_N, and LVS failed.

Cause: in the column two rows share each channel. A stub rising from the row
below to a high track met a stub of another net coming down from the row
above to a lower track at the same place.

Fix: where two such stubs meet, the rising net takes the lower track. Where
that asks for a cycle (tail1 below VSS at one place and VSS below tail1 at
another, when the tails turned their drains towards stage 1), the row above
is moved sideways in 0.1 um steps until none is left, and the tail rows face
each other with their gates, which are one net.

6.10 No room for straps past the capacitors
-------------------------------------------

The column layout first stopped with no room for the straps of tail2, VCMP
and VSS past the stage-1 storage capacitors.

Cause: each net had one straight strap from its lowest to its highest
channel, at 1.1 um pitch, and every strap that passed a capacitor row had to
keep 1.34 um from its MIMs (capm.11) in the 6 um left beside the pair.

Fix: the capacitor rows beside the strips are packed to the right, straps are
placed one stretch between two channels at a time and may jog along a track
of a channel between, and their pitch is 0.8 um, a 0.5 um via 2 landing with
0.3 um of space.

6.11 Metal 2 and metal 3 notches
--------------------------------

After the stretched straps, DRC failed with m3.2 errors beside the
capacitors' via 3 landings, via2.2 and via2.1a_b where two via 2 of one net
fell 0.2 um apart, and earlier m2.2 where via 1 pads of one net stood side by
side on a track.

Cause: the 0.32 um pads and 0.5 um landings stood out of the 0.3 um tracks
and 0.4 um straps, and left notches narrower than the spacing between them.

Fix: metal 2 pads are as high as a track, straps are as wide as a landing,
and the via 2 of one net on one track closer than 0.4 um are drawn as one.

6.12 Wiring capacitance of the column
-------------------------------------

The first column layout gave 221.8 fF of wiring capacitance, against an aim
of 167 fF, half the one-row drawing's 335 fF (run of
``signoff run signoff/comparator.toml``). The resolve bench at slow_cold gave
29.9 ns on the extracted core against 18.6 ns on the schematic core, where
the aim is 30 % above the schematic, about 24 ns.

Cause: about 107 fF of it lies in the drawn devices before any wire: the
MIMs' fringe and plates about 51 fF, the 60 MOS units about 46 fF, and the
resistor heads about 10 fF. Every wire of the top cell removed at once left
118 fF. Each stage-1 output ran over four channels: the foot of its load
strip at the bottom, the limiting diodes' gates, the stage's drains and,
past the two tail rows, its storage pair, with 32 um of strap and 24 to
37 um of track. The twin outputs of each stage lay on neighbouring tracks
and coupled by 6.2 and 6.1 fF, which a differential signal sees twice.

Fix: the tails moved under the input row, the limiting diodes' gates are
joined to their drains in the row, and stage 1's strip rises from the
channel of its storage pair, so each stage-1 output is one track of one
channel. The twin outputs keep a track apart, capacitor pairs stand 2.5 um
apart and straps are 0.38 um wide. The column gives 202.4 fF and 25.9 ns
(sign-off run and resolve bench, extracted layout), so both aims are still
missed. The extracted stage outputs carry 16.2 to 21.6 fF each, of which
the storage and kickback MIMs' own fringe is about 7 fF. The rest of the
wiring is spread over the tails' common nodes (17 to 22 fF), the ground and
the supply. Tail units of shared diffusion and shorter load segments, which
would let both strips end beside their own stage, are the remedies left.

6.13 Gain lost to the limiting diodes' gates
--------------------------------------------

With both limiting diodes of each stage drawn side by side at one end of the
stage, the wiring fell by 3.5 fF, but the gain fell from 61.3, 86.8 and
42.1 to 58.3, 82.5 and 40.2 at typical, slow_cold and fast_hot (core_gain,
extracted layout).

Cause: a diode's gate is a stage output and lands in the gate channel
beside the floating gates of the same stage. There the stage's gain
multiplies its coupling to the opposite input.

Fix: the diodes stand at both ends of their stage again, away from the
input pair's gates.

6.14 Latch tracks left asymmetric by a one-sided strap
------------------------------------------------------

With the latch's outer substrate taps removed, the extraction put latch_n
one track below latch_p in the channel between the latch rows.

Cause: the ground strap reaches that channel on the left only, and without
taps at both ends the ground's track no longer spanned the row, so the left
and right nets were packed on different tracks.

Fix: over the latch a net that is its own mirror image is drawn symmetric
about the centre line. latch_p and latch_n share a track again, with 10.9
and 10.8 fF of wiring.

6.15 Tail rows far from a substrate tap
---------------------------------------

After the tails moved under the input row, Magic's full rules reported 28
LU.2 errors in the tail rows.

Cause: the taps of stage 1 had covered the tails between the stages. At the
bottom of the column no tap lay within 15 um.

Fix: each tail row has one tap, the lower row at its left end and the upper
row at its right end. The lower row then stands shifted by the tap's width,
which leaves the common centroid of both tails in place.

6.16 Via 3 enclosure on narrower straps
---------------------------------------

With 0.34 um straps and landings, KLayout reported 8 via3.5 errors and Magic
32 at the capacitors' via 3 landings.

Cause: a via 3 needs 0.09 um of metal 3 on two adjacent sides, and 0.34 um
leaves 0.07 um.

Fix: straps and landings are 0.38 um wide.

6.17 Gain lost to left-packed stage rows
----------------------------------------

Packing both stage rows against the strips cut the wiring by 1.9 fF but
gave a gain of 39.6 at fast_hot (core_gain, extracted layout), under the 40
of the specification.

Cause: the input pair moved sideways against the input capacitors below it,
and the tracks of gate1_p and gate1_n grew apart to 7.9 and 13.9 um, with
INP beside gate1_n. The input coupling was 0.609, against 0.636 in the first
column layout.

Fix: the stage rows are centred in their room again, which gives 40.4 at
fast_hot with an input coupling of 0.619. The rest of the loss against the
first column layout went with the diodes' gates, which had coupled each
stage-1 output onto the input that moves with it.

6.18 Wiring and resolve aims missed after the tail fingers
-----------------------------------------------------------

Drawing each tail row as one six-finger device cut the wiring from 202.4 to
197.4 fF, and an empty track between each stage-1 output and every net but
the supplies left 197.9 fF. The resolve bench at slow_cold gave 25.96 ns, so
the aims of 167 fF and about 24.2 ns are both still missed. The other
changes tried on the way are listed below, each against the layout it was
made on (``signoff run signoff/comparator.toml`` or ``signoff extract``,
extracted layout, fast_hot gain where it was simulated).

.. list-table::
   :header-rows: 1

   * - Change
     - Wiring, fF
     - Gain at fast_hot
     - Outcome
   * - kickback top plates leaving upwards (tails as units)
     - 204.6
     - not run
     - out2_n 2.0 fF more
   * - stage-2 clamps at the right end of their row (tails as units)
     - 205.3
     - not run
     - gate2 no lower, VDD 2.9 fF more
   * - both tail rows' stripes in the channel between them
     - 198.1
     - 40.441
     - tails 2.0 fF less, BCMP 1.9 fF more
   * - empty track around the stage-1 outputs from every net
     - 197.6
     - 40.454
     - twin coupling of out1 from 2.2 to 3.1 fF, resolve 26.1 ns
   * - load ends ordered supply, output, supply, output
     - 198.4
     - 40.454
     - twin coupling of out1 0.3 fF less, out1_n no lower

Cause: the tracks hold a small part of each stage output. The extraction
gives out1_p about 6 fF to the substrate. By the layer areas and perimeters
that Magic reports, its metal 2 track holds under 2 fF of that, and the
storage capacitor's bottom plate and the device stripes most of the rest.
A further 4.9 fF is fringe to gate2_p across the storage capacitor. The
tail fingers cut nets that hardly set the resolve time (tail1, tail2,
BCMP). Removing all of out1's wiring is worth about 4 ns (note 6.12), so the
1.8 ns still needed is out of reach of the track order.

Fix: none yet. The layout keeps the six-finger tails and the stage-1 track
rule. About 10 um of each stage-1 output track runs from the load ends past
the stage-2 strip to the stage, and a stage-1 strip of shorter segments that
ends beside its own stage is the remedy left.

6.19 Gain lost to the ground between stage-2 twins
--------------------------------------------------

Packing the ground onto the track between the two nets of each overlapping
differential pair cut the twin coupling of out2 from 3.2 to 2.9 fF, but the
gain at fast_hot fell to 40.229 (core_gain, extracted layout). Applied over
the stage-2 storage pair alone, it gave 40.4415, under the 40.4425 of the
layout of note 6.17.

Cause: the ground moved in the channel of the stage-2 drains as well, where
out2_p took the lowest track, next to the stage-2 row, and the coupling into
the stage-2 inputs fell from 0.760 to 0.756.

Fix: the ground is packed as before. Only the stage-1 outputs keep an
empty track from every net but the supplies.

7 Benches
=========

7.1 Lag bench on its own reference levels
-----------------------------------------

While the reference pins moved into one fixture (``benches/pins.sp``), the
lag bench was found to hold VCML at 1.2 V, where the column and every other
bench use 1.3 V.

Cause: each deck declared its own pins, and this copy was edited apart from
the others.

Fix: every deck includes the one pin fixture. The lag at typical went from
0.056 % to 0.053 % with this and note 7.2 together (lag bench, schematic).

7.2 Latch strobes drifting against the rows
-------------------------------------------

The lag bench's LATCH waveform was a piecewise-linear source repeated from
its last point, 1001 ns, so its strobes slid through the 1.6 us rows and it
was high outside the strobes, the opposite of the logic's LATCH.

Cause: the repeat period of a PWL source is its last time point, which the
deck did not set to the row.

Fix: the waveform ends at one row and is low outside the four strobes of
the search cycles, both taken from the row timing.

7.3 Planted fault no longer applying
------------------------------------

After the S/H's Cf gained its own bottom-plate node, the sign-off run ended
in a failure of the faults check: the patch of the doubled-Cf fault no
longer applied.

Cause: a planted fault is a patch of the circuit's text, and the line that it
changes had changed.

Fix: the patch was made again against the new line and checked on a copy,
where the front end's step fell to 10.8 to 11.9 mV and its row failed at
every corner.

7.4 Trimmed bench in parts, and a longer time step
--------------------------------------------------

Two ways of shortening the command benches were tried and dropped. The
trimmed bench's 46 centre and window charges, converted in three runs side
by side, each after a lead row at the charge before its own, took 849 s of
CPU at typical against 523 s for one run, on a machine loaded by other
work, and moved vsh_step_mv from 23.0755 to 23.0768 mV and the gain from
101.370 to 101.364 e-/LSB (trimmed bench, typical, schematic column with
the extracted core). A maximum time step of 5 ns in place of 2 ns in a
test-charge pair's run at typical saved 14 % of its CPU, and 10 ns saved
none while it moved VSH in hold by 0.1 mV.

Cause: every run of the column pays its own settling rows and about 8 s of
netlist expansion, and each part reads VSH after another history of rows.
The step of a column run is set by the clock edges and the comparator's
decisions more than by its maximum.

Fix: the centres and windows stay in one run and the time step stays at
2 ns. The model bench's searches of transitions 1 and 15 are the only
column runs split in two, because that bench starts late in a sign-off run.

7.5 Trimmed bench timed out beside other work
---------------------------------------------

A whole ``make signoff`` run, beside four to six long simulations of other
work (load 12 to 17 on the 8 cores), failed the trimmed bench at typical
and slow_cold: the run of its 46 centre and window charges stopped after
1800 s of wall time, in which it had about 40 % of a core, because about
fifteen processes shared the cores. Alone it takes about 400 s.

Cause: every deck of a command bench carried a time limit of 1800 s of
wall time, which a single long deck reaches when the cores are shared, and
the decks run side by side inside the model bench add to that sharing.

Fix: a deck has no time limit of its own, and the bench's minutes in
``signoff/dulsar.toml`` (60) bound the whole bench. No whole run has been
made since.

7.6 Residual split with the wrong signs
---------------------------------------

While the residual bench was rebuilt for the latch offset search, its line
through the latch-input differences gave a latch offset 10 mV from the one
that the search had balanced (fast_hot, schematic, one sample).

Cause: the line is fitted against INP - INN, and the bench evaluated it at
the residual, which is INN - INP at the trip point. The injection terms were
referred with the opposite sign as well. Their sigmas were right, but the
latch term and the closure that the old bench printed were not (the closure
was 0.19 mV sigma instead of near zero).

Fix: the line is evaluated at minus the residual, and every latch-input step
is referred to the input with the residual's own sign.

8 Logic
=======

8.1 Strobe unknown after reset
------------------------------

The Icarus reset test found LATCH unknown from power-up until the clock
first rose, and the Verilator testbench found LATCH held high until the
next rising edge when reset fell during a strobe (8 failures).

Cause: the latch that holds the strobe enable has no reset, and LATCH was
only the enable and the inverted clock.

Fix: RUNNING, which the reset clears, also gates LATCH. RUNNING changes only
at a rising edge, while the inverted clock is low and the enable is 0, so the
gate cannot glitch. The column's convert bench at typical gives the same
codes, power and LSB with the fixed logic.

8.2 Flow stopped in synthesis
-----------------------------

The stock flow stopped in Yosys on the first run.

Cause: Yosys's built-in Verilog reader does not take ``return`` in the
logic's function.

Fix: the flow reads the logic through slang (SYNTH_HDL_FRONTEND = slang).

8.3 Setup slack read as zero
----------------------------

Both corners first reported a setup slack of exactly 0.000 ns.

Cause: OpenSTA gives the strobe-enable latch, which borrows time by design,
zero slack by convention.

Fix: the corner report counts a latch end only when its slack is negative,
and takes the worst of every other path end.

8.4 Testbench waiting for a cycle that never comes
--------------------------------------------------

With the conversion moved to cycles 11 to 14, the Verilator testbench ran
without end.

Cause: its row stimulus waited for cycle SEARCH_LAST + 2, which is 16 in a
row of 16 cycles.

Fix: a row's stimulus ends in the row's last cycle, after the last decision,
where the next row is set up.

8.5 Detailed placement failed with the offset search's registers
----------------------------------------------------------------

With the ten step registers and lines added, the stock flow stopped in
detailed placement on the 60 x 60 um die (DPL-0036, three flip-flops
unplaced among 211 cells). A placement density of 0.4 instead of 0.5 failed
the same way.

Cause: 42 pins and the larger logic on the same 48.8 x 49.0 um core left
no legal sites for the last cells near the pins.

Fix: the die is 70 x 70 um (core 58.9 x 57.1 um). The flow then routes with
no violation, with 0.029 ns of setup slack at the slow corner (sar_flow
bench run alone, 224 cells, 2461 um2).

8.6 Step lines and AZ wrong in the logic's d_cosim view
------------------------------------------------------

The sar_view bench drives the column's d_cosim view of the logic in ngspice
and ``rtl/sar.sv`` in Icarus with the same inputs (12 rows, 386 samples).
On its first run 4 of the 34 outputs differed. STEP_N2 followed step_n[2],
step_n[3] or step_n[4], STEP_N3 followed sel and STEP_N4 followed rst, so
the N side of the latch's offset search never got its 8- and 4-unit steps
and STEP_N3 rose and fell with SEL. AZ stayed low from power-up to the
first falling clock edge.

Cause: the view gave the 34 outputs to d_cosim as one vector. The Verilator
shim that ``ngspice vlnggen`` builds tests output bit i with an int shift
(``1 << i``), so in a port wider than 32 bits bit 31 tests bits 31 to 63,
bit 32 tests bit 0 and bit 33 tests bit 1. Verilator also starts every
signal at 0, so an RST_N that is low from power-up never falls, and the
registers waited for a clock edge to reset. The logic's testbench and reset
test run ``rtl/sar.sv`` directly, so no bench had compared the view with the
RTL.

Fix: ``rtl/sar_cosim.sv`` gives the outputs as outputs_high[1:0] and
outputs_low[31:0], which d_cosim lists in that order, so the Alogic line is
unchanged, and its reset line into the logic starts high and falls in
Verilator's first evaluation. The bench then finds no output differing, and
the row logic_view holds the count at 0. The offset, residual, resolve and
stored benches drive the search from XSPICE flip-flops of their own and did
not see the fault.

8.7 Logic view stopped in vlnggen by a comment
---------------------------------------------

The first fresh-clone run after the view's fix stopped in ``make cosim``,
where Verilator gave BADVLTPRAGMA on ``rtl/sar_cosim.sv``.

Cause: a comment in the view began with the word Verilator, which Verilator
reads as a pragma. The library in use had been built before the comment
was written, so the local runs did not show it.

Fix: the comment is reworded, and the library was rebuilt from the
committed file before the run that followed.

9 Model
=======

9.1 Tester stopped by reading noise
-----------------------------------

The model's population of 1000 columns, each read with the noise of one
conversion (an estimate from .noise), lost 2 to 5 % of its columns to the
tester's polarity error (model bench, three corners).

Cause: the test charges stand 26 e- either side of the code-15 threshold,
and one conversion carries 25 to 30 e- rms, so a sound column can read the
pair as 15 then 14. The tester took every falling pair as a reversed input.

Fix: a pair that falls is read again, up to three times, and only a pair
that falls every time is a polarity error. A column without noise, such as
the transistor column in ngspice, never reads a falling pair.

9.5 Tester's trim set by reading noise
--------------------------------------

With the falling pairs read again, the model's gain spread after trim grew
from 3.0 to 3.3 % at typical (model bench). A column whose threshold lies
within the noise of a test charge was trimmed a step to either side at
random, each step 3.5 %.

Cause: each trial took the verdict of one reading of the pair.

Fix: a pair that reads within one code of the threshold is read three
times, and the trial takes the majority's verdict. On the model with the
S/H's offset stored (note 5.24), the spread fell from 2.40, 1.91 and 2.77 %
to 2.08, 1.68 and 2.30 % at typical, slow_cold and fast_hot (the model's
parameters from the model bench at each corner, 1000 columns). On the
transistor column the search reads three times in the trials that land near
the threshold.

9.2 Seed after the header ignored
---------------------------------

The model bench's mismatch samples first came out equal from seed to seed.

Cause: ngspice takes the first ``.option seed`` of a deck, and the corner's
header already holds one.

Fix: the bench writes its seed ahead of the header, and switches the kit's
mismatch on with ``.param MC_MM_SWITCH=1`` after it. Two seeds give
different devices, one seed twice gives the same.

9.3 Quadratic front end overstated the bow
------------------------------------------

A parabola through the front end's readings at 0, 100 and 1500 e- put a
10 e- bow at mid-scale, against a worst deviation of 3.8 e- in the linearity
bench at typical.

Cause: the zero-charge reading carries the offset of the S/H, not a point of
the charge-to-voltage curve.

Fix: the front end is the line through its readings at 100 and 1500 e-,
with its intercept, and the zero enters as an offset.

9.4 Front-end readings lost in a loop
-------------------------------------

When the model's front-end deck took its reading times from the row timing,
its first version read the rows in a loop, and the model bench stopped with
a DIODE step of zero (model bench, typical).

Cause: a measure named after a saved node (diode, col, vsh, vz) replaces
that node's waveform, so every later row read nothing.

Fix: each row's readings are measured under names of their own.
