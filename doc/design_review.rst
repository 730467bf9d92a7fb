Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan, and again later on a second reading of both. Each finding below is a failing case worked
through the plan. The table gives its severity, the fix in the design (or the reason for none) and
the bench or test that covers it. Findings R1 to R9 come from the first review, C1 to C3 from the
second. Rows B1 to B11 are cases found later on the built circuit, and D1 to D5 cases of the stage-2
DC loop found on the extracted channel. "Not built yet" means the covering bench or case does not exist in the project yet; each such
item stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Stage-2 recovery after the multiplexer shares charge with it was budgeted at 2.5 time
       constants and needs more than 5. With 0.1 pF parked against 0.3 pF the first error is 80 to
       230 mV, and the settle time reaches 1.9 to 2.5 us.
     - high
     - The shared node is kept small (the multiplexer sits beside the buffers, about 72 fF per side
       in a scratch schematic run of the readout), each stage-2 output carries 1.2 pF of route, and stage 2
       closes its loop with a time constant of about 85 ns at tt and 81 ns at slow (scratch schematic
       runs of the stage-2 loop).
     - settle bench, every corner at 0 C and 70 C, worst of a swap between channels 1 V apart and a
       step out of park
   * - R2
     - Pseudo-resistor noise reaches 1.3 to 2.1 uVrms at the fast corner when fL is 2 Hz and C1 is
       small.
     - high
     - C1 is 14.1 pF and the LFP setting puts fL below 1 Hz at the fast corner.
     - noise bench, every corner
   * - R3
     - The model leaves out the pseudo-resistor's 1/f^2 noise term and misses the fast corner by 17%.
     - high
     - The model carries the term with fL from the corner's own AC run.
     - not built yet (the model and its test)
   * - R4
     - A 1/f fit cannot follow the PMOS flicker slope of the kit (efo about 1.15).
     - medium
     - The model fits the flicker exponent.
     - not built yet (the model and its test)
   * - R5
     - The planted noise fault (input pair at a quarter of its area) stays under the noise limit.
     - high
     - A length cut by 20 is not a legal size at L = 2 um, so the planted slip puts the finger width
       (50 um) in the total-width field. Noise reads 6.60, 6.41 and 7.01 uVrms at tt, slow and fast
       (scratch schematic runs), 1.4 uVrms or more over the limit.
     - the lna_input_width fault (fails = spec:noise)
   * - R6
     - vtune = vdd leaves the LNA with 20 to 36 degrees of phase margin.
     - high
     - vtune = vdd is not a mode. Recovery is by rst_n through reset switches across C2 and C4. The
       LNA's stability is shown at the LFP and the spike settings.
     - lna_stb bench (worse of the two settings), startup bench
   * - R7
     - Stage 2 takes seconds to reach its operating point after power-up through its pA element.
     - medium
     - rst_n closes reset switches across every C2 and C4, which set the floating nodes.
     - startup bench (rst_n released from the parked reset state, output checked for 1.5 ms)
   * - R8
     - With sel held at the reset value through reset, channel 0 never reaches the output.
     - high
     - The first agreed sample after reset is always taken (select_ctrl).
     - whole and whole_typ select channel 0 first after a reset; the logic bench case is not built yet
   * - R9
     - sel bits that straddle a clk edge select a wrong channel for one period.
     - medium
     - A selection is taken only on two agreeing samples. The settle budget carries the extra period.
     - settle bench (timed from the first edge that samples the new sel); the logic bench case is not
       built yet
   * - C1
     - Releasing rst_n at the peak of a 5 mVpp LFP at the slow corner stores 2.5 mV on C1. The channel
       then sits 1 V differential from zero, beyond its swing, and the LFP-mode low cut-off lets that
       decay only over seconds. Every row passes because the start-up row has no input.
     - high
     - The start sequence releases rst_n with vtune at its spike setting and then ramps vtune to
       vtune_lfp over about 1 s. The bounded stage-2 element limits the second stage's own share of
       the recovery to its slew of I0/C4, about 0.7 V/s at typical.
     - reset_release_offset row (slow, 200 ms ramp) and the 1 s record of ``make reset-release``
       (1.8 mV of offset, -70.5 dB THD, schematic)
   * - C2
     - Charging C1 at power-up moves 6.3 pC through the recording electrode's 1 nF, which settles
       through 50 MOhm in about 50 ms. Released earlier, the LNA sees an input drift that reaches full
       scale at the output in about 28 ms, after a short start-up record has passed.
     - high
     - rst_n is held low for at least 400 ms after both supplies are up (README, Operation).
     - ``make electrode-settle``: the pad input settles to 10 uV within 342 ms and each double layer
       within 355 ms (schematic), so the hold was raised to 400 ms
   * - C3
     - Unequal bounds of the two DC elements shift the stage-2 outputs during a sustained LFP, because
       zero average current then needs an unequal duty. With bounds of 1.5:1 the shift is 0.15 V.
     - medium
     - The bound of each limiting device copies a replica current, and a 1 mV threshold mismatch
       between the two limiters moves the bound by 2.4%. That shifts the output by about 9 mV at a
       0.5 V peak (scratch schematic run, typical, 2 s transient with a 1 mV offset gave -7 mV heading for -8 mV).
     - thd_mismatch row (6 seeds at 3.0 V, slow and fast)

Benches and netlists
--------------------

A reading of the netlists that the sign-off command wrote for the first whole-circuit runs found the
faults below in the benches rather than in the circuit. Each row names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The operating-point aid (four 1e21 H inductors per channel) sat in an ``.if`` block of the
       channel cell. The sign-off netlists keep such blocks, so every transient carried it, and the
       whole top level found no operating point at tt, at slow and at 0 C.
     - high
     - The aid is placed by the small-signal benches only, by expanded node names, and the cell carries
       no aid and no parameter for it.
     - ac (52.00 dB, 2.39 Hz, 10.27 kHz at tt, as before), and every whole-circuit bench of the full
       sign-off run
   * - B2
     - Every transient figure (THD, settle, whole) had been measured with the inductors in the circuit.
     - high
     - Every transient row was measured again in one full sign-off run, and the README's table gives
       those figures.
     - full ``signoff run signoff/akaspike.toml``
   * - B3
     - The start-up bench simulated 450 ms of the whole circuit from all nodes at zero with the tissue
       bias fixed at vdd/2, and it did not finish.
     - high
     - The tissue bias ramps with the supply. The bench shows the reference start-up on a 300 us supply
       ramp and the channel becoming ready after rst_n is released from the parked reset state.
     - startup bench at tt, slow and fast
   * - B4
     - whole_typ and power had no figure.
     - high
     - Fixed by B1 and B5.
     - whole_typ (channels_ok = 4 at tt), power (1.008 mW from a transient at tt)
   * - B5
     - The whole-circuit transient stopped at a clock edge with 'timestep too small' when a tone was
       changed (channel 0's LFP at 5 mV amplitude stopped whole_typ at 650 ns, whole at fast stopped
       at 44 ms).
     - high
     - The clock bursts have S-shaped 1 ns edges whose corners hold the time step near 50 ps while the
       flip-flops switch, so Newton does not fail in mid-edge (see Design failures, Benches).
     - whole_tone (channel 0's LFP tone at 10 mVpp, tt) and whole at every corner
   * - B6
     - The settle bench fed 1 kHz tones. The pass band's phase put 0.3 mV/us of slope on the output
       at the event, so a 1 mV band measured the signal's own motion, and the slow corner read 1.86 us.
     - medium
     - The settle bench feeds 100 Hz tones (under 5 uV/us at a peak), and the measurement interpolates
       the last exit from the band between time points.
     - settle bench, every corner at 0 C and 70 C
   * - B7
     - With the extracted channel in the whole-circuit benches, the drawn capacitor units (386
       cap_cmim, each with its 55 mOhm plate resistor) drifted every transient, and thd read -42 dB
       at tt.
     - high
     - layout/reduce.py merges the units of each node pair into one plate of their total area, and
       that netlist is the channel's extracted view.
     - every bench that holds a channel, every corner
   * - B8
     - The TopMetal1 buses above the arrays ran lin beside sin and lop beside sip, so the two halves
       of stage 2 saw different LNA nets, and the extracted channel gave HD2 of -58.8 dB at tt.
     - high
     - Every bus has a vss bus on each side, and the input buses are in the order lop, lip, lin, sip,
       sin. thd then read -69.5 dB at tt and -66.2 dB at fast on the extracted channel.
     - thd and thd_mismatch rows
   * - B9
     - ngspice's default gmin of 1e-12 S pulled the DC element's inner node, which its pA bound cannot
       hold, and stalled the operating point of three of six mismatch samples at fast, whose outputs
       then sat 1.6 to 1.8 V from zero.
     - high
     - Every simulation runs with gmin at 1e-15 S, the kit's own floor in PSP. The thd benches also
       hold the resets for half a tone period, so C1 is released at a zero crossing.
     - thd_mismatch row, slow and fast
   * - B10
     - With the extracted channel's gain (51.6 to 51.7 dB) the settle bench's 1.25 mV tones gave 0.45 V
       at fast and 0 C, so the swap was 0.9 V and the level check failed.
     - medium
     - The tones are 1.4 mV, which gives 0.50 to 0.55 V at every corner and a swap of 1 V or more.
     - settle bench, every corner at 0 C and 70 C
   * - B11
     - lna_stb holds the stage-2 input common mode fixed. In the channel the LNA common-mode loop
       has less than 45 degrees.
     - low
     - None, because the loop is stable and settle and whole pass. The row says so.
     - lna_pm_cm row
   * - D1
     - The a-side bound of each DC element had its body and drawn n-well on the stage-2 input that it
       bounds. With the kit's ddnwpsub at that well's drawn size, the inputs' common mode fell at 0.70
       to 0.73 V/s and stood 735 to 753 mV below vcm_out after 1 s (fast, 3.0 and 3.6 V).
     - high
     - The a-side bound's body is vcm_out, where the loop holds the inputs, and both a-side bounds share
       the a-side replica's well. The DC element row's wells are simulated from their drawn sizes in
       the benches of the channel rows (the whole-IP benches leave them out, see the pending list). The inputs now stay 9.5 to 12.8 mV from vcm_out with a drift
       under 0.1 mV/s.
     - dc_hold_cm and dc_hold_drift rows (fast, 3.0 and 3.6 V), the planted a_side_well fault, and
       tests/test_wells.py (no well on a floating node, the simulated junctions at the drawn sizes)
   * - D2
     - The floating nodes are resolved by the solver's maximum time step, not by its tolerances. At
       5 us the thd row's worst run (fast) read 1.08 dB away from its 2.5 us value, and the reset-release
       offset read 18.5 mV at 10 us against 64.6 mV at 5 us (slow, 200 ms ramp).
     - medium
     - Each such bench takes its step from a deck parameter, checked at half of it (doc/time_step.rst):
       thd at 2.5 us, dc_hold at 40 us, reset_release at 5 us (46.8 mV at 2.5 us against 64.6 mV
       at 5 us, both within the 100 mV limit). thd_long stays at 10 us, which
       is not fine enough (3.3 dB between 10 and 5 us at slow), and its records say so.
     - doc/time_step.rst, with the runs that it names
   * - D3
     - The thd window (10 to 50 ms after release) lies well inside the stage-2 loop's balancing, which
       takes about a second, so the signed-off THD is not the THD of a channel that has run for a while.
     - medium
     - The balanced THD is a record outside CI (make thd-balanced: the nominal run at every corner and
       30 samples at slow and 3.0 V, 1.2 s each). It stands in the pending list, because no design change
       brings the balance within about 100 ms.
     - records/thd_balanced.txt
   * - D4
     - An element with no conductance at balance would leave the output offset to the leakage on C4.
     - medium
     - The element keeps 2.7 to 2.9 pS at balance. Carrying the whole of one side's reset-switch leakage
       (52 fA at fast and 70 C) takes 19.9 mV across it, against a band of 50 mV.
     - dc_element_leak_offset row, every corner
   * - D5
     - thd_mismatch is worst where a sample moves the stage-2 output common mode, and so the inputs, away
       from vcm_out, to which the a-side bound's gate is referred. The bound rises by about 3% per mV, and
       in the worst sample (60 mV) the element passed 1.2 to 1.6 pA in place of 0.15 pA.
     - medium
     - The well change of D1 widened the margin from 3.8 to 5.7 dB. Four changes to the element and the
       CM sense did not widen it further (Design failures, THD spread over mismatch samples). A CMFB with
       more loop gain is the next fix.
     - thd_mismatch row, slow and fast at 3.0 V
