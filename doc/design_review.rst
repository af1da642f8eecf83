==========================
dulsar column design review
==========================

1 Method
========

The column plan was reviewed before design by reviewers who had no part in
it. They were given the specification and the plan, worked concrete cases
through it by hand with the kit's model parameters, and reported only faults
that they could show with a failing case. A second reading of the plan added
four cases (11 to 14). A review of the first whole column on transistors,
run away from the code centres and over a whole integration time, added
cases 15 to 21. The yield model's mismatch samples and a run of the front
end's benches beyond the corners that their rows named added cases 22 to
24. Cases 25 to 34 come from the revision that searches the latch's offset
in every row and redraws the core to the 35 um column pitch. The proposed
offset search was read before it was built by a reviewer who had no part in
it and was given only the specification, the plan and the proposal (cases 26
to 28). The plan was changed as listed below, and no limit of the
specification was changed.

2 Findings
==========

The table gives each failing case, its severity, the fix and the bench or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 750 e- COL falls by about 88 mV into an inverting S/H, so VSH
       rises. A ladder running down from VZ made every decision agree.
     - blocks the design
     - VSH = VZ + 2 (VREAD - VCLAMP) rises with charge, the ladder runs from
       VZ up to VFS and a bit is 1 when VSH > VDAC.
     - convert bench, ``lsb_mv`` is positive and codes rise with charge
   * - 2
     - At slow_cold pfet_01v8 has a threshold near -1.15 V, so PMOS-input
       stages clamped near 0.9 V can't work at 1.62 V.
     - blocks the design
     - The comparator is AC coupled through its input capacitors, so its
       stages sit at their own clamp levels whatever the signal. The signal
       window is 0.25 to 0.70 V.
     - offset and resolve benches at slow_cold
   * - 3
     - The S/H auto-zero switch and the floating Cs plate leave about
       0.8 LSB of pedestal.
     - misses conversion rows
     - Cs is moved to VCLAMP after sampling, the OTA's positive input
       carries a replica summing node, and Cs and Cf are doubled. Cclamp
       ended at 200 fF, because a larger one slows the pixel's settling
       after reset.
     - convert bench, ``vsh_zero_mv``; front_gain bench
       (``zero_charge_offset`` row)
   * - 4
     - The Miller capacitance of M1 takes the LSB to about 18 mV, under the
       specification's 20 mV.
     - misses a requirement
     - M1 is narrow (0.42 um). The pixel's gain ended near 24 with a
       200 fF clamp capacitor, which gives 24.6 mV per 100 e- at typical.
     - convert bench, ``lsb_mv``
   * - 5
     - Cinj is 2.65 fF at typical, 3.46 fF at slow_cold and 1.98 fF at
       fast_hot, so charges programmed on the typical value are 31% high or
       25% low.
     - misses gain_after_trim
     - The tester scales its steps by the measured injection capacitance.
     - trimmed bench, ``cinj_ff``
   * - 6
     - 4% trim steps about code 8 span 0.731 to 1.316, not the intended range.
     - degrades margin
     - 3.5% steps, 0.760 to 1.273 of the centre span.
     - ladder bench, ``trim_step_max_pct``
   * - 7
     - Test charges of 1475 and 1525 e- are closer than one trim step, so
       about one search in six ends without a split.
     - degrades margin
     - 1474 and 1526 e-, half a trim step either side of 1500 e-.
     - tester tests (known ramp), trimmed bench
   * - 8
     - Releasing the latch-side clamps first leaves stage 1's injection
       unstored.
     - planted fault escapes
     - Release order is input clamps, A2-input clamps, then latch-input
       clamps (REL0 at 400 ns, REL1 at 450 ns, REL2 at 500 ns of a row).
     - SAR logic timing in the convert bench, offset bench
   * - 9
     - The resolve bench timed only the latch after a free half period.
     - row not really measured
     - The 6 mV step arrives at the DAC edge through the tap impedance and
       the time runs from the latch edge to a valid output.
     - resolve bench
   * - 10
     - The latch offset (15 mV sigma) over a preamplifier gain of 22 gives
       0.68 mV of residual, far above switch injection.
     - degrades margin
     - Preamplifier gain of at least 40.
     - offset bench
   * - 11
     - Integrating the VINJ current while the pixel integrates reads only
       Cinj (dV - dVDIODE), 17% low, so the gain row would pass on a wrong
       gain.
     - misses gain_after_trim
     - The injected charge is Cinj times the VINJ step. Cinj is measured
       from the current of a VINJ step taken while RST holds DIODE. The
       cinj bench shows both: the integral with RST on is within 0.1% of
       the capacitor's charge, and the integral while the pixel integrates
       is 16% low.
     - cinj bench (``injection_measured`` row); trimmed bench, ``cinj_ff``
   * - 12
     - At slow_cold no NMOS or PMOS switch conducts at a 1.0 V clamp level
       (400 MOhm and 170 kOhm per um in the switch table), so auto-zero
       can't settle.
     - blocks the design
     - PMOS clamps at VCMP = 1.2 V and VCML = 1.3 V with NMOS input
       stages. At slow_cold they give 33 and 21.6 kOhm, and the clamp error
       before release is 0.002 mV after a 0.45 V step of VSH.
     - offset bench at slow_cold
   * - 13
     - A 6 mV overdrive after an opposite decision of several LSB needs the
       preamplifier to recover from clipping, which a step from balance does
       not test.
     - row not really measured
     - The resolve bench makes an opposite decision of at least 4 LSB in the
       cycle before the 6 mV overdrive.
     - resolve bench
   * - 14
     - In hold the comparator loads VSH with only its input network, so the
       OTA has its lightest load and highest crossover there.
     - misses sh_phase_margin
     - sh_loop measures the auto-zero, transfer and hold phases and reports
       the smallest margin. Hold has the smallest margin, as the case
       predicts, but with the OTA as designed it is still above 55 degrees.
     - sh_loop bench
   * - 15
     - At typical with trim 8, charges of k x 100 + 25 e- convert one code
       low for 11 of 16 values, and every transition sits 0 to 40 e- late
       (code widths of 80 to 120 e- at fast_hot) while the DNL row reads
       7e-6 LSB. VSH at zero charge is 3.4 mV below tap 0.
     - misses conversion rows
     - The ladder's return current was ruled out (tap 0 and the S/H's
       reference are one node). The causes were the simulator's gmin on
       DIODE (case 16), the auto-zero kick and hold overlap at the row start
       (a late second sample switch in the S/H) and the pixel's curvature
       (case 17's input device).
     - model bench, row first_transition, and trimmed bench, row
       transition_window, at every corner after the tester's own trim;
       ``make sweep``
   * - 16
     - RST off at 1 us, no charge, VINJ still: DIODE rises 22 e- per 1.3 us
       at typical, 430 e- over a 25.6 us frame, with little temperature
       dependence.
     - misses conversion rows in the array
     - The drift was ngspice's gmin across the reset's junctions. Every pixel
       and column deck sets gmin to 1e-18 S, and the reset is two fingers
       around its dummy, which cuts the kit's junction leakage at fast_hot
       from 169 to 56 fA.
     - dark bench, rows dark_drift and pixel_nodes_in_rails, every corner
   * - 17
     - ENC is 46 e-, almost all the flicker noise of the 0.42 x 0.18 um
       input device, so code-centre charges would convert wrongly about a
       quarter of the time in silicon.
     - degrades margin
     - Three recorded attempts. M1 is W 1.9 um, L 0.3 um, and its Miller
       capacitance keeps the LSB at the comparator at 23.2 mV.
     - noise bench (noise_enc, estimate from .noise), convert
       (lsb_at_comparator), pixel_loop
   * - 18
     - The resolve bench starts its clock at the latch edge, so its 0.46 ns
       is the latch's regeneration alone. Strobes 5 and 10 ns after the code
       edge decide wrongly at slow_cold.
     - row not really measured
     - The figure is the earliest strobe delay after the code edge at which
       both polarities decide right, found to 1 ns, plus the strobe-to-CMP
       time. The product's strobe, 50 ns after the code edge, is checked in
       the same bench, also after a same-sign decision.
     - resolve bench (comparator_resolve, extracted core)
   * - 19
     - In a whole conversion at typical the latch inputs reach 2.42 V, where
       the drains of the latch-input clamps forward-bias into their n-well.
     - degrades reliability and margin
     - Anti-parallel diodes across each stage's outputs limit the saturated
       swing, and 50 fF capacitors on the stage-2 outputs take the latch's
       kick.
     - excursion bench (storage_nodes_in_rails, every corner)
   * - 20
     - No bench shows that the residual offset comes from switch injection,
       nor that the preamplifier stays linear at its worst stored offset.
       The datasheet's latch term (15 mV over 46) exceeds the measured total.
     - promise not shown
     - The residual bench splits the residual. The latch offset is 9.6 mV
       sigma on the schematic (18.6 mV on the extracted core), and its term
       over the gain is the whole residual, about 85 times the injection
       (130 times extracted), whatever the gain. That part of the promise is
       not met in this architecture and is recorded as open. The stored bench
       shows both stages at 97% of their gain with a 4.5-sigma offset stored.
     - residual bench (stretch rows), stored bench (stored_offset_decisions)
   * - 21
     - The datasheet calls the pixel's reset a transmission gate, where the
       netlist has an LVT PMOS alone.
     - misleads the reader
     - The datasheet describes the reset as drawn: two LVT PMOS fingers
       around a half-size dummy.
     - datasheet section 4.1
   * - 22
     - Six mismatch samples of the front end put VSH's zero 9.5 mV sigma
       from its nominal level at typical (about 40 e- on every transition).
       The tester's trim at code 15 turns it into 3.3 % sigma of gain error
       over 1000 model columns.
     - misses a stretch row, shifts every transition from die to die
     - Cf's bottom plate sits on VZ through the auto-zero, so Cf stores the
       OTA's offset, and the clamp opens 300 ns after the reset, when the
       reset's kick has settled.
     - model bench (gain_spread_model, sigma of the zero), front-end rows
   * - 23
     - At fast_hot the OTA's diode-side PMOS cascode, gate at VSS, is 121 mV
       out of saturation. The headroom row was held at slow_cold alone.
     - degrades the OTA's mirror at a sign-off corner
     - The diode side has no cascode, and the headroom row holds at every
       corner.
     - headroom bench (headroom, every corner)
   * - 24
     - One conversion carries 25 to 30 e- of noise, as much as each test
       charge's distance from the threshold, so single readings decide the
       tester's trim at random near the threshold and can read the pair in
       falling order.
     - rejects sound dies, widens the gain spread
     - A falling pair is read again, and a pair within one code of the
       threshold is read three times and takes the majority's verdict.
     - tester tests (reading noise), model bench (gain_spread_model)
   * - 25
     - The residual offset is 0.354 mV sigma at fast_hot (40 samples,
       extracted core), 130 times the injection of the latch-input clamps
       (0.0027 mV), because the latch's own offset (18.6 mV sigma at its
       inputs) and that injection sit at one node behind the whole gain.
       Loads of 150 kOhm and input pairs of W 16 um left the ratio near 85.
     - misses the specification's requirement that the residual come from
       switch injection alone
     - The latch's offset, with the latch-input clamps' injection, is
       searched in every row after REL2 with the input at zero: five
       strobes, each lifting the latch input that lost through an nfet MOS
       capacitor in steps of 8, 4, 2, 1 and 1 units. The conversion moves
       to cycles 11 to 14.
     - residual bench (residual_injection, residual_rest), offset row,
       SAR testbench
   * - 26
     - The residual bench books the search's last step as injection, but
       that step is the search's resolution, not the parasitic charge of a
       switch. At typical a -38 mV latch offset is stepped to +2.2 mV at the
       latch inputs, 0.037 mV at the input, while the last step of 4.85 mV
       (0.081 mV) is counted as injection.
     - row not really measured
     - The split is kept as the bench defines it, every switch step that no
       later storage takes counting as injection, the search's last step
       included. The bench also prints the last step and the AZ edge apart,
       and the datasheet states that the residual is set by the search's
       resolution and that the clamps' own injection is now stored.
     - residual bench (last_step_mv, az_edge_mv)
   * - 27
     - With the one-row core's latch offset (-40 mV mean, 18.6 mV sigma) a
       4.5-sigma column needs 124 mV, and 2.9 % of columns fall outside the
       search's range at slow_cold (4.1 mV a unit, 16 units).
     - degrades margin
     - The unit is W 0.5 um (about 5 mV at slow_cold), and the redrawn
       latch is a mirror image about the column's centre line. The stored
       bench adds 4.5 sigma of the latch's offset and must still decide
       right. The drawn latch still has a mean offset of -38.9 mV at
       fast_hot, which the search takes up in every sample but which uses
       half its range. Its cause is not found, and it stands on the pending
       list.
     - stored bench (stored_offset_decisions), residual bench
   * - 28
     - A trip-point search of 15 decisions made four a row would take four
       rows a sample, 1.7 h of CPU for the offset row's 120 samples.
     - degrades margin (CI time)
     - The block benches run one row and strobe every cycle after AZ falls,
       as a stated exception to the logic's four conversion strobes.
     - offset and residual benches
   * - 29
     - At ss, -40 C and 1.98 V the pixel's reset switch has a source-to-well
       voltage of 1.24 V, its threshold rises above its gate drive, and its
       438 kOhm puts a pole at 21 MHz, under the 26 MHz crossover: 48.2
       degrees of phase margin.
     - misses the stability row beyond the three corners
     - A res_high_po of about 11 kOhm between OUT and Cclamp's bottom plate
       gives the loop a zero near 70 MHz.
     - pixel_loop at every corner and crossing (make crossings)
   * - 30
     - The drawn core is one row 191.7 um wide, which no 35 um column can
       hold, and its 335 fF of wiring makes the extracted resolve time 2.3
       times the schematic's.
     - the macro does not tile, weakens a figure
     - The core is redrawn as one column at most 35 um wide, with the
       latch mirrored about the centre line.
     - comparator.toml (DRC, LVS, wiring, core_gain), resolve row
   * - 31
     - CI took 30.4 min on 8 cores, at its aim, before three more blocks
       are drawn.
     - degrades margin
     - The long command benches run their independent decks side by side.
       The comparator benches now also run the offset search, and the
       benches' CPU time is more than 8 cores give in 20 minutes, so the
       aim is not met.
     - .ci/run time (datasheet section 5.7), pending list
   * - 32
     - The gain spread of 1.71 % against the 2 % stretch row rests on
       sigmas from six samples, each known to about 30 %.
     - row read without its uncertainty
     - The model bench prints each sigma's and the spread's 90 % interval.
     - model bench, datasheet section 7
   * - 33
     - The sweep's transitions scatter about the trimmed gain's line by
       about 10 e-, a third of the transition window's 30 e-, with a DNL of
       7e-6 LSB.
     - degrades margin
     - No fix of its own. On the column with the offset search and the
       drawn core the scatter is 3.6, 3.9 and 3.8 e- rms at the three
       corners, 2.9 e- of it from the sweep's 10 e- steps.
     - make sweep (doc/transfer)
   * - 34
     - The doubled-Cf fault is caught by the front end's step, which no
       figure of the model reads, while the specification wants one circuit
       fault to move a figure of the model.
     - a fault aimed at the wrong figure
     - A make target applies the patch to a copy and records the model's
       predicted gain and first transition with and without it.
     - doc/model record of the fault
   * - 35
     - The column's d_cosim view drove STEP_N2 to STEP_N4 from wrong bits
       and held AZ low after power-up.
     - weakens every column figure
     - Outputs split at 32 bits, reset line starting high.
     - sar_view bench (logic_view)
