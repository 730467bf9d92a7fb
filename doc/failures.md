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
- Fix: the channel cell takes op_aid=1 from the small-signal benches, which places a 1e21 H inductor across each C2 and C4. It fixes the DC point and conducts under 2e-18 S at 0.1 mHz. Inductors across internal nodes cannot be placed from the bench, because ngspice does not connect a top-level element to a node inside a subcircuit. Transient benches start with the reset switches closed and need no aid.

### Whole top level: no operating point in the parked reset state
- Failed: with the sparse solver, every transient of the analog core stops at its first time step ("timestep too small", a pad diode named as the device in trouble), although the operating point converges by gmin stepping. With KLU the transient runs, but the operating point converges only with a channel selected and park open; in the parked reset state that every logic bench starts from, Newton, gmin stepping, source stepping and the transient fallback all fail at tt and at slow. At 70 C the same decks run: settle gives 0.70 us at tt and 0.55 us at fast, and whole gives channels_ok = 4 at fast (full sign-off run).
- Tried without success: gshunt from 1e-15 to 1e-13 S, gmin from 1e-13 to 1e-10 S, pivtol and pivrel, vntol up to 1e-3, abstol down to 1e-18, maxord 2, the trapezoidal method, gminsteps and srcsteps, .nodeset of the floating nodes, hv devices in place of the level shifters' 1.2 V inverters, and removing the wire loads, the pad resistors' reference electrode or the sine alter. The channel alone, the readout alone, and a channel with the readout on ideal references all run.
- Cause: not found yet. With KLU, ngspice reports a singular matrix at the internal node of the two long rppd resistors of the vcm string in the bias cell (xbias.xr1, xbias.xr2). Splitting them into four segments moved the warning to a segment node and to a stage-2 folding device, and ideal resistors, or an ideal source on vcm_out, in their place did not let the parked operating point converge either (scratch, tt). The temperature dependence points at nodes whose only conductance is a pA-level leakage, which grows about a hundredfold at 70 C.
- Fix: open. The rows stand in signoff/pending with their best figures.

### Start-up transient does not finish
- Failed: the supply-ramp transient (uic, 250 ms reset hold, 200 ms after release) did not finish within 30 minutes at any corner.
- Cause: not found yet; the run starts from all nodes at zero with the supplies ramping.
- Fix: open. The bench's time-out is 5 minutes so that CI stays short.
