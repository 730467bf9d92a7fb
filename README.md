# akaspike

akaspike is a four-channel neural-probe recording front end for IHP SG13G2. Four electrode pads and one
shared reference pad feed four capacitively coupled two-stage channels on the 3.3 V sg13_hv devices. A
differential 4:1 transmission-gate multiplexer picks one channel, and two unity-gain Miller buffers drive
it into two 10 pF pads. The path has 52 dB of gain and carries spikes and a 5 mVpp local field potential
(LFP) together. The LNA's pseudo-resistors tune the low cut-off, and the second stage closes its DC loop
through an element whose current is bounded in both directions, so its +-0.5 V output swing never turns
that element on.

```
 e0..e3 -- pad_in -- C1 --+-- LNA x40 --+-- C3 --+-- stage 2 x10 --+
 ref ----- pad_in -- C1 --+  C2 || pseudo-R      |  C4 || bounded   |
           (shared by the four channels)         |     DC element   |
                                                                    v
         select_ctrl (1.2 V) -- level shifters -- 4:1 TG mux + park -- buffers -- out_p, out_n (10 pF)
 bias: beta multiplier + start-up, 1 uA to every block, vcm_lna and vcm_out
 reset switches across every C2 and C4, closed while rst_n is low
```

## Set-up and first runs

On a fresh machine with the tools below, these two commands do all the set-up and run the main job and
the tests:

```
make typ     # Python environment, select_ctrl netlist, whole circuit at typical
make test    # Python environment, measurement tests (pytest)
```

`make corners` runs every bench at every corner with the mismatch rows, and is what CI runs after the
tests and `make layout`. `make model` fits the noise and distortion model at typical and writes
records/model.txt and records/model_noise.csv. `make datasheet` writes doc/datasheet.md and its plots
(doc/datasheet_*.png, generated, committed with their generator akaspike/datasheet.py) from the runs
of `make corners` and `make model`.

The project needs these tools on the machine: ngspice 45, Yosys with read_slang, Icarus Verilog
(iverilog and vvp), OpenROAD with the OpenROAD flow under `$FLOW_HOME`, KLayout (`klayout`, and
`$PYTHON_EXE` naming a Python with the klayout module), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with venv, and `signoff`, the sign-off command installed on this machine. signoff
runs the benches at the corners and holds every figure to the specification. The last line of its run
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which lists every figure not met yet and every part not built yet, with its
reason.

## Results

The figures below come from the `signoff run signoff/akaspike.toml` that `.ci/run` made on a clean clone
of commit e79b9b2 (the same run as `make corners`), which ended `SIGNOFF PASS` with 30 of 30 rows and
3 of 3 planted faults. Every bench that holds a channel simulates the drawn channel's extraction
(extracted channel), with the bias, readout and logic as schematic. The stability benches build their
networks around the schematic blocks. doc/datasheet.md gives every row with its source and the main
curves, and doc/model.rst describes the model. Rows not built or not met would stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | Worst margin | Bench, netlist |
|---|---|---|---|---|---|---|
| Gain, 1 kHz, pads to buffer output, LFP mode | 51 to 53 dB | 51.71 dB | 51.72 dB | 51.64 dB | 0.64 dB (fast) | ac, extracted |
| Gain over 12 mismatch samples per corner | 51 to 53 dB | 51.70 to 51.72 dB | 51.70 to 51.73 dB | 51.62 to 51.65 dB | 0.62 dB (fast) | ac, extracted |
| Low cut-off, LFP mode (vtune = 1.48 V), corner supply | 10 Hz or below | 2.29 Hz | 2.34 Hz | 2.14 Hz | 7.66 Hz (slow) | ac, extracted |
| Low cut-off, LFP mode, at 3.0 V and 3.6 V | 10 Hz or below | 2.25, 2.34 Hz | 2.34, 2.45 Hz | 2.16, 2.14 Hz | 7.55 Hz (slow, 3.6 V) | ac, extracted |
| High cut-off | 6.9 kHz or above | 9.75 kHz | 8.10 kHz | 11.76 kHz | 1.20 kHz (slow) | ac, extracted |
| Low cut-off after the spike-mode vtune search | 270 to 330 Hz | 299.7 Hz | 300.0 Hz | 300.3 Hz | 29.7 Hz (fast) | tune, extracted |
| THD, 5 mVpp at 100 Hz, LFP mode | -50 dB or better | -69.5 dB | -74.7 dB | -66.2 dB | 16.2 dB (fast) | thd, extracted |
| Input-referred noise, 10 Hz to 6.9 kHz | 5 uVrms or less (3.5 stretch at tt) | 3.11 uVrms | 3.05 uVrms | 3.31 uVrms | 1.69 uVrms (fast) | noise, extracted |
| Isolation from a neighbouring channel, 1 kHz | 60 dB or more | 81.4 dB | 80.5 dB | 82.3 dB | 20.5 dB (slow) | xtalk, extracted |
| Settling to 0.1% after a select change, worse of 0 C and 70 C | 2 us or less | 0.61 us | 0.65 us | 0.55 us | 1.35 us (slow) | settle, extracted |
| Total power, 3.3 V, 27 C | 1.6 mW or less | 1.008 mW | | | 0.59 mW | power, extracted |
| Channels passing the multiplexer sweep (make typ, 40 ms slots) | 4 | 4 | | | met | whole_typ, extracted |
| Channels passing the multiplexer sweep, 20 ms slots | 4 | 4 | 4 | 4 | met | whole, extracted |
| LNA phase margin, differential / common mode | 45 degrees or more | 88.3 / 64.3 | 87.7 / 66.7 | 89.1 / 61.4 | 16.4 degrees (fast, CM) | lna_stb, schematic |
| Stage-2 phase margin, differential / common mode | 45 degrees or more | 89.4 / 81.0 | 89.4 / 81.4 | 89.4 / 79.7 | 34.7 degrees (fast, CM) | stage2_stb, schematic |
| Buffer phase margin, 10 pF | 45 degrees or more | 73.8 | 76.9 | 70.0 | 25.0 degrees (fast) | buffer_stb, schematic |
| Reference start-up after the supply ramp | 100 us or less | 0 us | 0 us | 0 us | 100 us | startup, extracted |
| Channel ready after rst_n is released | 1000 us or less | 0 us | 0 us | 0 us | 1000 us | startup, extracted |
| Model against transistors, integrated input noise | 10% or less | 1.71% | 2.03% | 0.68% | 7.97% (slow) | model |
| Logic bench failures, reset-test unknowns | 0 | 0, 0 | | | met | logic, RTL in Icarus |
| Setup / hold slack at 10 MHz, 5% derate | 0 ns or more | | 77.59 / 0.389 ns | 78.89 / 0.129 ns | 0.129 ns (fast hold) | flow, routed select_ctrl |
| Detailed-route violations | 0 | 0 | | | met | flow, routed select_ctrl |
| THD over 6 mismatch seeds at 3.0 V | -50 dB or better | | -78.8 to -53.8 dB | -64.2 to -55.7 dB | 3.8 dB (slow) | thd, extracted |
| Offset after reset release at an LFP peak, 200 ms vtune ramp | 100 mV or less | | 25.3 mV | | 74.7 mV | reset_release, extracted |
| Multiplexer sweep with channel 0's LFP at 10 mVpp | 4 | 4 | | | met | whole_tone, extracted |

The sign-off table itself labels the transistor rows "on the schematic", because the bias, readout
and logic have no layout. The output offset over 12 fixed seeds is -4.7 to 14.5 mV at tt. The LFP-mode
low cut-off is set by the second stage's bounded element (about 2.3 Hz); the LNA's own cut-off at
vtune_lfp lies far below it (3 mHz at tt, from the model bench). The flow's slow and fast corners are
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell libraries.

In the make typ sweep every slot shows its own tones at 51.7 dB, with THD of -71.6 to -77.6 dB and the
other channels' tones 71.7 to 77.4 dB below its own. The planted faults are each caught: the LNA input pair's
width slip (noise 6.79 uVrms at tt on the extracted channel, model 6.84 uVrms), the stage-2 CMFB sense
swap (stage-2 CM phase margin) and the dropped break before make (logic bench). The layout's own
planted fault (substrate ties left out) is caught by the LU.b check in signoff/channel.toml.

## Channel layout

One channel, from its electrode pad to the stage-2 outputs, is drawn by `layout/channel.py` with the
kit's PCells, and `make layout` builds it, checks it and extracts it. C1 and C2 of both sides share one
common-centroid cap_cmim array with dummies at its edges, C3 and C4 share another, and CL has its own.
The LNA input pair is a common-centroid quad. The reference pad is shared by the four channels, so it
stays in the top level. The cell is 400.7 um by 583.8 um.

The checks below come from `make layout` in the clean-clone CI run of commit e79b9b2 (the extracted layout).

| Check | Result |
|---|---|
| KLayout DRC (kit deck) | 0 errors |
| LVS (Magic and netgen) | match, 98 devices after the capacitor units merge |
| Extraction (capacitance) | 5.46 pF of wiring |
| LU.b and wide-metal spacing (`layout/check_rules.py`) | no violation, farthest N+ area 11.2 um from a tie |
| Channel noise, extracted channel alone (signoff/channel.toml) | 3.10, 3.04, 3.30 uVrms at tt, slow, fast |

Every bench of signoff/akaspike.toml that holds a channel simulates this extraction. Magic extracts
the capacitor arrays as their units (386 cap_cmim), and `layout/reduce.py` merges the units of each
node pair into one plate of their total area before simulation, because hundreds of the kit's 55 mOhm
plate resistors in parallel drift every transient (see Design failures, Capacitor units). `make
extracted` (part of `make layout`, `make typ` and `make corners`) writes that netlist to
build/layout/channel_reduced.spice. The LNA, stage-2 and buffer stability benches build their own
networks around the schematic blocks, with estimated wire loads. doc/channel_layout.png is
generated by `make picture` (layout/picture.py) from the built layout.

![channel layout](doc/channel_layout.png)

## Operation

| Setting | Value |
|---|---|
| Supply vdd | 3.0 to 3.6 V |
| Logic supply vddd | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| vtune, LFP mode | 1.48 V, one value for every die |
| vtune, spike mode | searched per die for a 300 Hz low cut-off (1.855 V at typical) |
| clk | 10 MHz, sel sampled on the rising edge |

Hold rst_n low for at least 400 ms after both supplies are up. Charging C1 at power-up moves both
electrode double layers, which settle through 50 MOhm (recording) and through 1 MOhm with 100 nF
(reference), and the pad diodes' leakage moves the recording double layer's final value by 2.5 to 19.5
mV. The pad input settles to 10 uV in 233, 237 and 343 ms at tt, slow and fast, and both double layers
within 352 ms (`make electrode-settle`, records/electrode_settle.txt, extracted channel).

Release rst_n with vtune at the spike setting, hold it there for about 50 ms, then ramp vtune to
vtune_lfp over 1 s. Released at the peak of a 5 mVpp LFP at the slow corner, the channel then sits
-24.8 mV from zero with THD of -74.1 dB (`make reset-release`, records/reset_release.txt, extracted
channel). With vtune already at vtune_lfp
at release it sits -0.82 V from zero and recovers only over seconds.

A selection is taken when two successive samples of sel agree. The output is parked at vcm_out for one
clk period before the new channel connects, and the first agreed sample after reset is always taken.

## Electrode model

Every bench feeds every pad through this model (benches/electrode.inc). The tissue is held at vdd/2
through a 1 kOhm ground electrode. The noise bench silences its resistors.

| Part | Recording electrode | Reference electrode |
|---|---|---|
| Spreading resistance | 5 kOhm | 500 Ohm |
| Double-layer capacitance | 1 nF | 100 nF |
| Charge-transfer resistance | 50 MOhm | 1 MOhm |

## Simulation notes

ngspice finds no operating point for the floating LNA and stage-2 inputs while the reset switches are
open. The small-signal benches (ac, noise, xtalk and the tune search) therefore place a 1e21 H inductor
across each C2 and C4 from the bench (benches/op_aid.inc), by the expanded node names. It fixes the DC
point and conducts under 2e-18 S at 0.1 mHz, far below the pseudo-resistors and the DC elements, so it
does not move the AC and noise figures. The cells carry no such element, and the transient benches start
with the reset switches closed and need none.

The clock bursts of the transient benches have S-shaped 1 ns edges made of four short ramps. Their
corners hold ngspice's time step near 50 ps while the flip-flops switch. With a single straight ramp the
solver could fail in the middle of an edge and not recover (see Design failures, Benches). The whole_tone bench
repeats the multiplexer sweep with channel 0's LFP tone at 10 mVpp, the case that once stopped the solver, and keeps it in the sign-off run.
The transient benches use KLU, which is faster than the default sparse solver on the whole top level.
The small-signal benches seed their operating point with .nodeset at each channel's balance point.

Every simulation runs with gmin at 1e-15 S (the `[spice]` options of the sign-off configurations).
ngspice's default of 1e-12 S pulls the DC element's inner node, which its pA bound cannot hold, and
stalled the operating point of some mismatch samples, whose outputs then sat over 1 V from zero. The
thd benches hold the channel resets for 5 ms, half a period of the tone, so that C1 is released at a
zero crossing.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the top level in akaspike.sp and akaspike_core.sp |
| rtl/select_ctrl.sv | channel select sequencer, synthesised into sg13g2 standard cells by `make logic` |
| benches/ | ngspice testbenches named as in the sign-off configuration, and the select logic's Icarus benches (benches/logic/) |
| akaspike/ | measurements, the spike-mode vtune search, the model (model.py), the logic and flow benches, the datasheet generator |
| layout/ | the channel layout script, the capacitor-unit reduction of its extraction, the LU.b and wide-metal check |
| scripts/ | synthesis for the whole-circuit benches, the OpenROAD flow settings (scripts/flow/), the crossings configuration |
| records/ | records of make targets that CI does not run (generated) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, model, design review, crossings, changes from the published channel, design failures |
