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
from the runs of `make corners` and `make model`.

The project needs these tools on the machine: ngspice 45, Yosys with read_slang, Icarus Verilog
(iverilog and vvp), OpenROAD with the OpenROAD flow under `$FLOW_HOME`, KLayout (`klayout`, and
`$PYTHON_EXE` naming a Python with the klayout module), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with venv, and `signoff`, the sign-off command installed on this machine. signoff
runs the benches at the corners and holds every figure to the specification. The last line of its run
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which lists every figure not met yet and every part not built yet, with its
reason.

## Results

Every figure below comes from the schematic, from the `signoff run signoff/akaspike.toml` that `.ci/run`
made on a clean clone of the committed sources (the same run as `make corners`). Figures not met, not
measured or not built are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Worst margin | Bench |
|---|---|---|---|---|---|---|
| Gain, 1 kHz, pads to buffer output, LFP mode | 51 to 53 dB | 52.00 dB | 51.98 dB | 51.93 dB | 0.93 dB (fast) | ac |
| Gain over 12 mismatch samples per corner | 51 to 53 dB | 51.98 to 52.01 dB | 51.96 to 51.99 dB | 51.89 to 51.94 dB | 0.89 dB (fast) | ac |
| Low cut-off, LFP mode (vtune = 1.48 V), corner supply | 10 Hz or below | 2.39 Hz | 2.41 Hz | 2.22 Hz | 7.59 Hz (slow) | ac |
| Low cut-off, LFP mode, at 3.0 V and 3.6 V | 10 Hz or below | 2.33, 2.43 Hz | 2.41, 2.52 Hz | 2.23, 2.22 Hz | 7.48 Hz (slow, 3.6 V) | ac |
| High cut-off | 6.9 kHz or above | 10.3 kHz | 8.49 kHz | 12.5 kHz | 1.59 kHz (slow) | ac |
| Low cut-off after the spike-mode vtune search | 270 to 330 Hz | 300.9 Hz | 299.6 Hz | 300.6 Hz | 29.1 Hz (tt) | tune |
| THD, 5 mVpp at 100 Hz, LFP mode | -50 dB or better | -69.1 dB | -69.4 dB | -58.8 dB | 8.8 dB (fast) | thd |
| Input-referred noise, 10 Hz to 6.9 kHz | 5 uVrms or less (3.5 stretch at tt) | 3.05 uVrms | 2.99 uVrms | 3.25 uVrms | 1.75 uVrms (fast) | noise |
| Isolation from a neighbouring channel, 1 kHz | 60 dB or more | 82.0 dB | 81.1 dB | 83.0 dB | 21.1 dB (slow) | xtalk |
| Settling to 0.1% after a select change, worse of 0 C and 70 C | 2 us or less | 0.55 us | 0.59 us | 0.50 us | 1.41 us (slow) | settle |
| Total power, 3.3 V, 27 C | 1.6 mW or less | 1.008 mW | | | 0.59 mW | power |
| Channels passing the multiplexer sweep (make typ, 40 ms slots) | 4 | 4 | | | met | whole_typ |
| Channels passing the multiplexer sweep, 20 ms slots | 4 | 4 | 4 | 4 | met | whole |
| LNA phase margin, differential / common mode | 45 degrees or more | 88.3 / 64.3 | 87.7 / 66.7 | 89.1 / 61.4 | 16.4 degrees (fast, CM) | lna_stb |
| Stage-2 phase margin, differential / common mode | 45 degrees or more | 89.4 / 81.0 | 89.4 / 81.4 | 89.4 / 79.7 | 34.7 degrees (fast, CM) | stage2_stb |
| Buffer phase margin, 10 pF | 45 degrees or more | 73.8 | 76.9 | 70.0 | 25.0 degrees (fast) | buffer_stb |
| THD over 6 mismatch seeds at 3.0 V | -50 dB or better | | -72.7 to -60.1 dB | -59.1 to -56.2 dB | 6.2 dB (fast) | thd |
| Offset after reset release at an LFP peak, 200 ms vtune ramp | 100 mV or less | | 17.2 mV | | 82.8 mV | reset_release |
| Reference start-up after the supply ramp | 100 us or less | 0 us | 0 us | 0 us | 100 us | startup |
| Channel ready after rst_n is released | 1000 us or less | 0 us | 0 us | 0 us | 1000 us | startup |

The output offset over 12 fixed seeds is -8.3 to 7.9 mV at tt, and every mismatch row is in the run's
spec/table.md. The LFP-mode low cut-off is set by the second stage's bounded element (about 2.4 Hz); the
LNA's own cut-off at vtune_lfp lies far below it.

In the multiplexer sweep every slot shows its own tones at 51.8 to 52.0 dB. Each slot's THD is -68 to
-78 dB at tt and slow and -58 to -59 dB at fast, and the other channels' tones lie 49.5 to 81.2 dB below its
own. The reference reaches its final current (1.69, 2.09 and 2.68 uA at slow, tt and fast) before the
10 us supply ramp ends, so both start-up figures read 0 us. After rst_n is released the channel output never
leaves the 100 mV band, and 1.5 ms later it sits 0.5 to 0.8 mV from zero. The whole_tone row (channel 0's LFP tone at 10 mVpp, tt) also passes with
channels_ok = 4.

## Channel layout

One channel, from its electrode pad to the stage-2 outputs, is drawn by `layout/channel.py` with the
kit's PCells, and `make layout` builds it, checks it and extracts it. C1 and C2 of both sides share one
common-centroid cap_cmim array with dummies at its edges, C3 and C4 share another, and CL has its own.
The LNA input pair is a common-centroid quad. The reference pad is shared by the four channels, so it
stays in the top level. The cell is 400.7 um by 567.8 um.

The checks below come from `make layout` on the committed sources (the extracted layout).

| Check | Result |
|---|---|
| KLayout DRC (kit deck) | 0 errors |
| LVS (Magic and netgen) | match, 98 devices after the capacitor units merge |
| Extraction (capacitance) | 5.36 pF of wiring |
| LU.b and wide-metal spacing (`layout/check_rules.py`) | no violation, farthest N+ area 11.2 um from a tie |
| Channel noise, extracted channel alone (signoff/channel.toml) | 3.10, 3.04, 3.30 uVrms at tt, slow, fast |

The whole-circuit benches of signoff/akaspike.toml still simulate the schematic channel, with the
drawn channel's estimated wire loads, because its extraction drifts in those benches (thd reads
-33 dB at fast in `signoff sim signoff/akaspike.toml thd --corner fast` with the channel's layout key
added, extracted layout). The schematic writes each capacitor as one plate, which LVS matches against the drawn
units. `signoff/pending` carries that item, and the failure note under Design failures,
Channel layout, gives what was tried. doc/channel_layout.png is generated by `make picture`
(layout/picture.py) from the built layout.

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
mV. The pad input settles to 10 uV in 342 ms at the fast corner (`make electrode-settle`, schematic).

Release rst_n with vtune at the spike setting, hold it there for about 50 ms, then ramp vtune to
vtune_lfp over 1 s. Released at the peak of a 5 mVpp LFP at the slow corner, the channel then sits
1.8 mV from zero with THD of -70.5 dB (`make reset-release`, schematic). With vtune already at vtune_lfp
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

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, the top level in akaspike.sp and akaspike_core.sp |
| rtl/select_ctrl.sv | channel select sequencer, synthesised into sg13g2 standard cells by `make logic` |
| benches/ | ngspice testbenches named as in the sign-off configuration |
| akaspike/ | measurements (FFT, settling, channel identity, start-up) and the spike-mode vtune search |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, changes from the published channel, design failures |
