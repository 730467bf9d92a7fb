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

The figures below come from one run of the command under Commands, on the schematic of every block.
The channel carried its estimated wire loads, and its capacitors were then written as the drawn
arrays' parallel units, which were later found to put a numerical drift on the stage-2 output (see
Design failures, Capacitor units). The ac, buffer_stb and power figures do not depend on that drift.
The startup bench gave no figure within its time-out there, as it did at the sign-off corners on the
same netlist.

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
     - 52.10 dB
     - 52.08 dB
     - 52.06 dB
     - 52.14 dB
     - yes
   * - channel
     - ac
     - fl_lfp (10 Hz or below)
     - 2.41 Hz
     - 2.23 Hz
     - 1.46 Hz
     - 3.64 Hz
     - yes
   * - channel
     - ac
     - fh (6.9 kHz or above)
     - 8.44 kHz
     - 11.78 kHz
     - 8.62 kHz
     - 12.14 kHz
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
     - 0.60 us
     - 0.50 us
     - 0.60 us
     - 0.52 us
     - yes
   * - bias
     - startup
     - bias_startup (100 us), channel_startup (1000 us)
     - no figure
     - no figure
     - no figure
     - no figure
     - no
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
so the crossings report it without a limit.

Open items
----------

- The startup bench gave no figure at any crossing within its 5 minutes, on the netlist with the
  capacitor units. With one plate per capacitor it runs again at tt (bias_startup and
  channel_startup both 0 us); the four crossings have not been run again on that netlist.
- With the extracted channel, settle found the wrong output level at slow_cold (event 1 at 0.262 V
  where 0.5 V is expected) and at fast_hot_low (event 0 at 0.424 V). The whole-circuit benches do not
  take the extraction yet (see the pending list).

Commands
--------

The crossings are the corners of a configuration of their own (``scripts/crossings.toml``,
named akaspike_crossings). It copies the library, spice and bench entries of the sign-off
configuration, has the corners above and holds the rows gain, fl_lfp, fh, buffer_pm, settle,
bias_startup and channel_startup with the specification's limits. Power is held as a stretch row. The
figures came from these commands:

.. code-block:: sh

   # every block from its schematic: the table above
   signoff sim scripts/crossings.toml ac buffer_stb settle startup power \
       --corner slow_cold,fast_hot_low,ff_wcs,ss_bcs -j 2

   # extracted channel (layout key of the channel added), for the open item above
   signoff sim scripts/crossings.toml ac settle power \
       --corner slow_cold,fast_hot_low,ff_wcs,ss_bcs -j 2
