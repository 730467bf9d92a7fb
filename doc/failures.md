# Design failures

Each entry names what failed, its cause and its fix. Figures come from schematic runs.

## Stage 2

### Common-mode offset of about 100 mV
- Failed: the stage-2 output common mode sat about 100 mV from vcm_out (scratch, tt).
- Cause: the first CMFB compared currents through a diode. The triode sense gives little transconductance (about I/Vov), and the two sides had unequal drain voltages.
- Fix: a PMOS error pair compares the two triode node voltages.

### Common-mode offset of 31 to 76 mV over the corners
- Failed: the output common mode moved 31 to 76 mV from vcm_out between corners (scratch, tt, slow, fast).
- Cause: channel-length modulation made the bias mirrors disagree, with one mirror unit at 2.9 V of Vds against 0.3 V at the folding node. Cascoding only the tail made it worse (+104 mV).
- Fix: low-voltage cascodes on the NMOS unit, the tail and the CMFB diodes, so every mirror sits near 0.3 V. The offset is now within 15 mV.

### Bias with a zero-current state
- Failed: the operating point failed at the slow corner.
- Cause: the cascode bias loop (vbn0 to vbp to the unit device) could rest with no current.
- Fix: the vbp pull-down is fed from vbn, which has no such loop.

### False operating point on the floating stage-2 inputs
- Failed: at slow the solver fell back to a transient operating point that left the stage-2 inputs at 1.25 V.
- Cause: currents below abstol (1 pA) pass as converged, and that is far above the DC element's bound. gmin does not reach these devices.
- Fix: .nodeset on the loop, OTA and bias nodes in the stability bench, and abstol of 1e-15 in the transient scratch runs.

### DC element bound spreads 4000 times over the corners
- Failed: with two series PMOS at Vgs = 0, the bound is 0.2 pA at tt, 0.004 pA at slow and 19 pA at fast, where HD3 at 0.5 V peak and 100 Hz is -27 dB and the stage-2 low cut-off is 242 Hz (scratch).
- Cause: the off current at Vgs = 0 follows the threshold voltage and the thermal voltage exponentially.
- Fix: the limiting devices now copy a replica current (see below).

### Bias-controlled DC element
- Failed, first try: a W/L = 10 replica at 50 pA had only 0.09 V of Vsg at fast, because it nearly conducts at Vgs = 0. Fix: the ratio moved into a long limiter (0.5u/50u against a 2.5u/1u replica), which gives 0.15 V.
- Failed: narrow, short limiters (0.3u, L of 10u or less) moved 15 to 30% across the corners against wide replicas. Fix: the pair above, whose ratio factor is 0.90, 0.98 and 0.97 at tt, slow and fast.
- Failed: HD3 at fast was -62.7 dB after 1 s (scratch). Cause: the reset PMOS across C4 (W = 2u) leaked 0.22 pA into the stage-2 input at ff and 70 C, as large as the element's bound. Fix: the reset PMOS is 0.5u wide, which gave -67.5 dB in the same run.

## LNA

### CMFB offset of 21 mV
- Cause: the fixed load did not match the tail current. Fix: XNL resized.

### Noise of 3.56 uVrms at tt
- Cause: flicker noise of the NMOS loads. Fix: four times the load area, which gave 3.01 uVrms (scratch, stage 2 ideal).

### Gain of 52.32 dB
- Fix: C2 trimmed. It was trimmed again to 15.16 um after the whole path gave 51.93 dB in the ac bench.

## Readout

### Buffer slew of 2.1 V/us and GBW of 3.1 MHz at slow
- Cause: the bias cell gives 0.86 uA at slow (PTAT), so the first buffer (8 uA tail, 32 uA output stage) fell short. Fix: 10 uA tail and 40 uA output stage. The readout now draws 108 uA.

### Shared node of 89 fF
- Cause: the first switches were twice as large. Fix: halved, giving 72 fF per side with 20 fF of wire.

## Bias

### vcm_lna moved from 1.07 to 1.40 V over the corners
- Cause: the first reference string ran a PTAT current through resistors only, so both common-mode levels were PTAT (plus or minus 12% over 0 to 70 C). At fast the LNA's PMOS cascode kept only 16 mV beyond its saturation voltage.
- Fix: the string ends in an NMOS diode whose falling Vgs offsets the PTAT rise. vcm_lna is now 1.19 to 1.22 V and vcm_out 1.72 to 1.92 V (scratch, tt, slow, fast).

## Benches

### No operating point with the reset switches open
- Failed: every small-signal bench stopped with 'Transient op failed' or left the LNA inputs at 1.6 to 1.7 V, where the supply ramp of ngspice's transient operating point had coupled them. gmin stepping, source stepping, gshunt down to 1e-14 S, pivtol, vntol up to 1e-3, .nodeset and a DC sweep that opens the reset switches step by step all failed.
- Cause: the LNA inputs and the stage-2 inputs connect to the rest of the circuit only through 1e-16 to 1e-12 S, which is below the resolution of the device currents in the Newton iterations. With the reset switches closed, the same circuit converges at once.
- Fix: the small-signal benches include benches/op_aid.inc, which places a 1e21 H inductor across each C2 and C4 by expanded node names (xdut.xch0.lip to xdut.xch0.lon, and xdut.xch0.sip to xdut.outn0, because a channel port takes its parent's name). It fixes the DC point and conducts under 2e-18 S at 0.1 mHz. The ac bench gives 52.00 dB, 2.39 Hz and 10.27 kHz at tt with it, as with the earlier in-cell aid. The transient benches start with the reset switches closed and carry no aid.

### Whole top level: no operating point in the parked reset state
- Failed: the whole-circuit transients (whole_typ, whole, settle, power, startup) found no operating point in the parked reset state at tt, at slow and at 0 C, and stopped at their first time step with the sparse solver. At 70 C they ran.
- Cause: the first aid sat in the channel cell inside an `.if (op_aid > 0)` block. The sign-off command writes each bench's netlist from the cell files without honouring `.if`, so the four 1e21 H inductors of every channel were in every transient too. In the parked reset state the reset switches close each loop that an inductor spans, and an inductor is a short at DC, so the operating point had to balance a reset switch against an ideal short across C2 and C4.
- Fix: the aid and the op_aid parameter are gone from the cell and sit in the small-signal benches only (above). The whole_typ deck's operating point now converges at tt, and its record gives channels_ok = 4 (`signoff sim signoff/akaspike.toml whole_typ --corner tt`).

### Whole-circuit transient stops at a clock edge
- Failed: with channel 0's LFP tone raised to 5 mV amplitude, whole_typ stopped at 650.3 ns with 'timestep too small', trouble with node clk (tt). The stock whole_typ ran with KLU but stopped at the same edge with the sparse solver, settle at 0 C stopped at 450.3 ns without KLU, and whole at fast stopped at 44 ms with either solver (scratch copies of each bench's run.sp).
- Cause: every stop lies 0.3 ns into a rising clk edge. After the breakpoint at the start of the 1 ns ramp, ngspice took steps of 0.1 and 0.2 ns and then tried 0.4 ns while the flip-flops' clock inverters switched. Newton failed there and never recovered: 50 and 1000 iterations (itl4), vntol of 1e-5, gmin of 1e-15 and pivrel of 0.1 all failed at the same point down to steps of 1e-17 s. The reported node follows the netlist order (moving the clock sources made it the bias start-up node, then a level-shifter node), so no single node is at fault. The kit's MOS and rppd models are compiled Verilog-A (OSDI), which ngspice evaluates at the last Newton iterate, so after a failed step they restart from that failed iterate rather than from the last accepted time point. Any change to the time-step history (a 50 fF clock load, a 50 Ohm source, 2 ns edges, maxord 1, trtol 1, removing the pad diodes) let some of the cases pass and not others, which shows the failure is in the step history and not in one device.
- Fix: each clock edge in benches/clock.inc is the sum of four quarter-swing ramps 1/6 ns apart, an S-shaped 1 ns edge. Its corners are breakpoints, which hold the step near 50 ps while the flip-flops switch, so the first Newton attempt at an edge does not fail. All four cases above ran past their former stops with the same tones (scratch), and whole_tone keeps the 10 mVpp case as a row of the sign-off run.

### Start-up transient does not finish
- Failed: the supply-ramp transient (uic, 250 ms reset hold, 200 ms after release) did not finish within 30 minutes at any corner, and a 20 us ramp alone had not finished after 10 minutes with either solver.
- Cause: the ground electrode held the tissue at a fixed vdd/2 while the supplies ramped from zero, so every pad's PMOS diode started 1.65 V forward and the reference electrode's 100 nF charged through the pads in the first time steps. The 450 ms record was also far longer than the start-up needs.
- Fix: the tissue bias ramps with vdd, and the bench is split in two. A 300 us supply ramp with rst_n low shows the reference start-up, and a release of rst_n from the parked reset state's operating point, which stands for a reset held long enough, shows the channel becoming ready over 1.5 ms. The bench now runs in about 2 minutes at tt.
