Crossings
=========

The sign-off corners move process, supply and temperature together (tt, slow and fast). The
specification's ranges also allow combinations that none of these corners covers. Each block's
shortest testbench was run once at four such crossings, outside CI. Where a crossing takes its
MOS models from one corner, it also takes that corner's supply and temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - res, cap, hbt
     - vdd
     - vddd
     - Temperature
   * - slow_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - 0 C
   * - fast_hot_low
     - ff
     - bcs
     - 3.0 V
     - 1.08 V
     - 70 C
   * - ff_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 70 C
   * - ss_bcs
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - 0 C

Note that slow_cold is the slow corner itself, so the sign-off run covers it too. At fast_hot_low
the logic supply is also taken at its low end.

Results
-------

The figures below come from one run of the first command under Commands. The four channels are the
drawn channel's extraction (capacitor units merged into plates), and the bias, readout and logic are
their schematics. Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Row (limit)
     - slow_cold
     - fast_hot_low
     - ff_wcs
     - ss_bcs
     - Met
   * - channel
     - ac
     - gain (51 to 53 dB)
     - 51.73 dB
     - 51.65 dB
     - 51.70 dB
     - 51.69 dB
     - yes
   * - channel
     - ac
     - fl_lfp (10 Hz or below)
     - 2.34 Hz
     - 2.16 Hz
     - 1.41 Hz
     - 3.51 Hz
     - yes
   * - channel
     - ac
     - fh (6.9 kHz or above)
     - 8.10 kHz
     - 11.18 kHz
     - 8.27 kHz
     - 11.53 kHz
     - yes
   * - readout
     - buffer_stb
     - buffer_pm (45 degrees or more)
     - 76.9
     - 69.1
     - 78.6
     - 68.5
     - yes
   * - readout
     - settle
     - settle (2 us or less)
     - 0.65 us
     - 0.53 us
     - 0.67 us
     - 0.54 us
     - yes
   * - bias
     - startup
     - bias_startup (100 us), channel_startup (1000 us)
     - 0 us, 0 us
     - 0 us, 0 us
     - 0 us, 0 us
     - 0 us, 0 us
     - yes
   * - select_ctrl
     - power
     - total power (1.6 mW, at typical only)
     - 0.737 mW
     - 1.121 mW
     - 1.149 mW
     - 0.916 mW
     - reported

The power bench was chosen for select_ctrl because it is shorter than settle and still releases
reset and selects channel 0 through the logic. The specification binds total power at typical only,
so the crossings report it without a limit. After the start-up bench's release the channel output
ends 0.3, -1.2, -15.0 and 1.2 mV from zero at the four crossings.

Commands
--------

The crossings are the corners of a configuration of their own (``scripts/crossings.toml``,
named akaspike_crossings). It copies the library, cell, spice and bench entries of the sign-off
configuration, has the corners above and holds the rows gain, fl_lfp, fh, buffer_pm, settle,
bias_startup and channel_startup with the specification's limits. Power is held as a stretch row. The
figures came from this command, after ``make extracted``:

.. code-block:: sh

   signoff sim scripts/crossings.toml ac buffer_stb settle startup power \
       --corner slow_cold,fast_hot_low,ff_wcs,ss_bcs -j 3 --out build/crossings/run2
