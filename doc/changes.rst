Changes from the published channel
==================================

akaspike starts from the capacitively coupled two-stage channel of *Low-noise Amplifier for
Neural Recording* (R. Srivastava, M.A.Sc. thesis, University of Waterloo, 2015), Chapter 3.
That channel is a fully differential telescopic LNA and a fully differential folded-cascode
second stage, both with NMOS pseudo-resistors in feedback (the FDNMOS choice of Section 3.3.2),
built in a 0.35 um CMOS process for spike recording. The table lists every change made for
akaspike and its reason.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - Published channel (Chapter 3)
     - akaspike, and why
   * - Process and devices
     - 0.35 um CMOS
     - IHP SG13G2 sg13_hv devices at 3.0 to 3.6 V, the kit's rppd resistors and cap_cmim
       capacitors, because the sensor chip is built on SG13G2.
   * - Gain split
     - 38.2 dB LNA and 40 dB second stage, 78.2 dB in all (Section 3.4.2)
     - 32 dB LNA (C1/C2 = 40) and 20 dB second stage (C3/C4 = 10), 52 dB in all, so that a
       5 mVpp local field potential fits the 1 Vpp per side output swing.
   * - Input capacitor
     - C1 = 10.6 pF, C2 = 129 fF (Table 3.6)
     - C1 of 14 pF or more, because both the capacitive divider noise and the pseudo-resistor
       noise fall as C1 grows and the LFP band reaches down to 10 Hz.
   * - LNA load capacitor
     - CL = 3.18 pF for a 7.5 kHz cut-off
     - A differential load capacitor sized for fH near 10 kHz, so fH stays at 6.9 kHz or above at
       the slow corner.
   * - Second-stage DC feedback
     - NMOS pseudo-resistor across C4
     - An element whose current is bounded in both directions. The second stage swings
       +-0.5 V per side, where a pseudo-resistor would turn on and clip the LFP. The first stage
       keeps the tunable NMOS pseudo-resistor because its swing is only +-50 mV.
   * - Second-stage speed
     - Compensated for the 7.5 kHz band (Figure 3.7)
     - Closed-loop time constant of 0.12 us or less at the slow corner, because the stage must
       recover within the 2 us settling budget from the charge that the multiplexer shares with it.
   * - Tuning
     - On-chip 5-bit Kelvin-divider DACs drive the pseudo-resistor gates (Section 3.4.3)
     - One tuning pin per channel (vtune0 to vtune3), with one LFP setting for every die and a
       spike setting that is searched at the supply and temperature of use and searched again when
       either changes. An on-chip tuning DAC is left to later work.
   * - Common-mode levels
     - Set from the supplies
     - vcm_lna and vcm_out come from the bias reference as ratios of rppd resistors times a
       PTAT voltage, because a common mode set by dividing vdd would move the pseudo-resistor's
       cut-off by a factor of about 50 over the supply range. vcm_lna still moves a little with
       vdd and temperature, and the pseudo-resistor's conductance is exponential in vtune -
       vcm_lna, so the spike-mode cut-off at a held vtune still follows both.
   * - Reset
     - None
     - Reset switches across every C2 and C4, closed while rst_n is low, to clear an overload and
       set the floating nodes after power-up.
   * - Multiplexer
     - Pass-transistor 2:1 cells used for test access (Sections 3.4.4 and 3.4.5)
     - A differential 4:1 transmission-gate multiplexer with a park switch to vcm_out, driven by
       level shifters from the 1.2 V logic, because the selected signal spans 1.3 to 2.3 V.
   * - Output buffer
     - Miller amplifier for access to internal nodes (Figure 3.12)
     - Two unity-gain two-stage Miller buffers with NMOS input, each into a 10 pF pad, because the
       output common mode and swing (1.3 to 2.3 V at 3.0 V) need an NMOS input pair.
   * - Selection logic
     - Digital block for programming (Section 3.4.6)
     - select_ctrl in sg13g2 standard cells: two agreeing samples of sel, break before make
       through one park period, registered outputs and a synchronised reset release.
   * - Bias
     - Reference of Appendix A
     - A beta-multiplier reference with start-up that feeds every block with 1 uA currents.
   * - Channel count
     - 16 channels
     - 4 channels; sixteen channels are later work.
   * - Reference pad
     - One reference input per channel
     - One reference pad and one pad_in shared by the four channels, each channel's negative
       input taken after that pad_in, so the five pads carry five pad_in instances.
