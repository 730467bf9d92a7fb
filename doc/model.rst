Noise and distortion model
==========================

The model describes one channel in LFP mode, from the source behind the recording electrode
to the channel's differential output (out_p - out_n). It is written in akaspike/model.py as the
equations below. Its parameters come from block runs at one corner, which the ``model``
command bench makes through the netlist that signoff supplies for that corner. The bench then
compares the model's integrated input noise with a ``.noise`` run of the whole channel, and the
specification's Model paragraph holds that difference to 10% at every corner.

Gain
----

The gain is a band pass around the capacitor ratios::

    A(s)  = A0 s / (s + wL) / (1 + s / wH)
    A0    = C1s/C2 x C3/C4 / ((1 + 1/T1) (1 + 1/T2))
    T1    = A_lna C2 / (C1s + C2 + Cin)
    T2    = A_s2 C4 / (C3 + C4)
    C1s   = C1 Cdl / (C1 + Cdl)

C1s is C1 in series with the recording electrode's double layer (Cdl), because the source sits
behind the electrode. The bench prints the model's gain at 1 kHz beside the AC run's, so you
can see how well the capacitor ratios and loop gains account for it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - C1, C2, C3, C4
     - The channel netlist, as the mean of both sides. Each cap_cmim is sized with the kit's
       area and perimeter terms, which two calibration capacitors give at the corner. C
       elements between the same nets are added.
   * - Cdl
     - The electrode models (benches/electrode.inc)
   * - Cin
     - The LNA input node, driven in antiphase at 1 kHz with the outputs held, less C1 and C2
   * - A_lna, A_s2
     - The open-loop plateau of each OTA, with its inputs held
   * - fL, fH
     - The -3 dB points of the channel's AC run, relative to its gain at 1 kHz

Noise
-----

The input-referred noise density is the sum of four parts::

    S(f) = Sw (1 + (fc/f)^alpha)                      LNA OTA
         + Spad (1 + k^2)                             both pad resistors
         + 2 x 4kT 2 pi fL,lna C2 / (2 pi f C1s)^2     pseudo-resistors
         + S2(f) / |G1(f)|^2                          stage 2

Sw, fc and alpha are fitted to the LNA OTA's own input noise from 1 mHz to 100 kHz, after it
is multiplied by the capacitive divider (C1s + C2 + Cin)/C1s squared. Spad is the noise of one
pad resistor, and k weights the reference pad, which sits behind the larger reference double
layer. fL,lna is the LNA's own low cut-off from the same AC run, taken at the LNA output. It
differs from the channel's fL, which stage 2's DC elements set near 2 Hz. S2(f) is stage 2's
noise at its input, with the LNA outputs held, fitted in the same form from 10 Hz to 100 kHz.
G1(f) is the LNA's gain from the source, a band pass like A(s).

The noise of the multiplexer and buffers is not included, because the bench ends at the
channel output. The stage-2 DC elements' own noise below stage 2's corner is not modelled
either.

Distortion
----------

The channel is described by a cubic between the source (x) and the output (y), plus a 2nd and
a 3rd harmonic of fixed size (h2, h3)::

    y = a1 x + a2 x^2 + a3 x^3

For a tone of amplitude A, the harmonics at the output are ``a1 A + 3/4 a3 A^3``,
``a2 A^2/2 + h2`` and ``a3 A^3/4 + h3``. The fixed harmonics are needed because the block runs
show a 3rd harmonic of a few hundred microvolts that hardly changes with the input, in
quadrature with the fundamental. At small inputs it sets the THD, so a plain cubic would
miss it.

a2, a3, h2 and h3 are fitted by least squares from transients at 2.5, 5 and 10 mVpp and 100 Hz.
Each record is 60 ms long with a 5 us step, starts with the reset switches closed for 5 us, and
is measured over 20 ms to 60 ms (four cycles). On the extracted channel at tt, records of
200 ms measured over their last 40 ms gave a THD within 1.5 dB of these (scratch runs of the
bench's transient deck, made before the simulations took gmin at 1e-15 S).

The dynamic range is the largest input whose THD stays at or below -50 dB, as RMS, over the
integrated noise from 10 Hz to 6.9 kHz. The cubic holds only over the fitted inputs, so the
search stops at 10 mVpp. Where the THD is still below -50 dB there, the record gives the range
as a lower bound. Note that the output clips soon after, so the cubic must not be extended.
On the schematic channel at tt, the transistors gave -51.2 dB THD at 14 mVpp and -36.1 dB at
16 mVpp (scratch runs of the same deck, before the gmin change).

Running the model
-----------------

``make model`` runs the bench at tt through signoff, then writes records/model.txt and
records/model_noise.csv from the fitted model::

    signoff sim signoff/akaspike.toml model --corner tt --out build/model/sim
    python3 -m akaspike.model report build/model/sim/spec/model/tt/model.json \
        records/model.txt records/model_noise.csv

The bench writes its parameters to model.json in its run folder, and prints one figure a
line. The main ones are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - noise_error_pct
     - Difference of the model's integrated input noise from the transistors', in percent of
       the transistors'
   * - vn_model_uvrms, vn_transistors_uvrms
     - Integrated input noise, 10 Hz to 6.9 kHz, from the model and from ``.noise``
   * - vn_lna_uvrms, vn_pads_uvrms, vn_pseudo_resistors_uvrms, vn_stage2_uvrms
     - The model's parts of that noise
   * - gain_db, gain_ac_db, gain_error_db
     - Gain at 1 kHz from the model and from the AC run, and their difference
   * - fl_hz, fh_hz, fl_lna_hz
     - Channel corners and the LNA's own low cut-off
   * - sw_nv_rthz, fc_hz, alpha
     - LNA noise fit, as a density at the source
   * - a1, a2_per_v, a3_per_v2, h2_uv, h3_uv
     - Distortion fit
   * - hd2_db, hd3_db, thd_db
     - The model at 5 mVpp
   * - thd_5mvpp_tran_db (and 2p5, 10)
     - The transistors' THD in each record, beside the model's thd_5mvpp_db
   * - thd_fit_error_db
     - Largest difference between the model's and the records' THD
   * - dr_db, dr_input_mvpp, dr_bound
     - Dynamic range, the input that sets it, and 1 where it is a lower bound

The bench needs 1 to 2 minutes a corner on one core (ngspice 45, one thread). It fails when a
simulation fails, a record is missing or garbled, or a figure cannot be found.

The bench uses only the channel's ports and its nets lip, lin, lop, lon, sip and sin, so it
runs on the schematic and on a flat extraction alike. akaspike/channel.py places the channel
with its electrodes, reference pad, bias and load for this bench and for the tune bench. It
adds the reference pad's cell when the netlist lacks it, and the operating-point aid for the
small-signal runs.

Results
-------

The bench was run through signoff at each corner on the extracted channel (Magic's extraction
with the capacitor units merged into plates). THD is at 5 mVpp and 100 Hz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Input noise, model (uVrms)
     - 3.161
     - 3.108
     - 3.329
   * - Input noise, transistors (uVrms)
     - 3.109
     - 3.047
     - 3.308
   * - noise_error_pct
     - 1.67
     - 2.00
     - 0.64
   * - Gain, model and AC run (dB)
     - 51.64, 51.71
     - 51.65, 51.72
     - 51.60, 51.64
   * - Sw (nV/rtHz), fc (Hz), alpha
     - 28.08, 694, 1.129
     - 27.91, 665, 1.129
     - 29.19, 710, 1.130
   * - THD, model and records (dB)
     - -73.2, -70.1
     - -76.9, -76.0
     - -63.6, -66.2
   * - thd_fit_error_db
     - 3.1
     - 1.1
     - 5.5
   * - Dynamic range (dB)
     - 61.0 or more
     - 61.1 or more
     - 60.1 (at 9.5 mVpp)

The harmonics of the extracted channel change irregularly with the input, by up to 10 dB
between 2.5 and 10 mVpp, so the fit leaves a few dB of THD error at fast. The noise error
is small at every corner.

The planted fault that narrows the LNA input pair (tests/faults/lna_input_width.patch) was
applied to a copy of the project, extracted again, and the model bench run at tt
(`signoff sim signoff/akaspike.toml model --corner tt`). The model's input noise rose from
3.16 to 6.84 uVrms, against 3.11 and 6.79 uVrms from the extracted channel's transistors.
