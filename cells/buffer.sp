* readout pad buffer

* Bias shared by both buffers. The bias cell sinks 1 uA out of ib, and the
* NMOS gate line bn sets a 2 uA unit for every tail and output sink.
.subckt buffer_bias ib bn vdd vss
XMP0 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ 1 uA diode, long L for mirror accuracy
XMP1 bn ib vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ 2 uA into the NMOS diode
XMN0 bn bn vss vss sg13_hv_nmos w=4u l=2u ng=1 $ 2 uA unit, W/L 2 keeps the sinks' Vdsat near 0.15 V
.ends buffer_bias

* Two-stage Miller amplifier. Tie inm to out for unity gain into one 10 pF pad.
.subckt buffer inp inm out bn vdd vss
* first stage
XMT tail bn vss vss sg13_hv_nmos w=20u l=2u ng=5 $ 10 uA, 5 units, slew 5 V/us into Cc
XM1 d1 inm tail vss sg13_hv_nmos w=6u l=1u ng=1 $ gm near 65 uS at 5 uA for a 4 MHz GBW
XM2 x inp tail vss sg13_hv_nmos w=6u l=1u ng=1
XM3 d1 d1 vdd vdd sg13_hv_pmos w=4u l=1u ng=1 $ Vsg near 0.95 V at ss, leaves the pair 0.6 V spare at 2.3 V in
XM4 x d1 vdd vdd sg13_hv_pmos w=4u l=1u ng=1

* output stage
XM6 out x vdd vdd sg13_hv_pmos w=32u l=1u ng=8 $ 40 uA, 8x the load for zero systematic offset
XM7 out bn vss vss sg13_hv_nmos w=80u l=2u ng=20 $ 40 uA, 20 units, sets the falling slew into the pad

* compensation
XCC cz out cap_cmim w=36u l=36u $ 2 pF
* The 16 kOhm nulling resistor puts the zero near the output pole gm6/CL,
* so the 4 MHz crossing keeps 70 degrees of margin.
XRZ x cz vss rppd w=1u l=60u b=0
.ends buffer
