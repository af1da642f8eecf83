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
against 2 uW in the plan's budget.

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
