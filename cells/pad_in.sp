* Pad input protection

.subckt pad_in pad core vdd vss
* clamp diodes, smallest layout because their soft-breakdown leakage lands on the 50 MOhm electrode
XDN vss pad dantenna w=0.78u l=0.78u                   $ pad to vss
XDP pad vdd dpantenna w=0.78u l=0.78u                  $ pad to vdd

* series resistor
XRS pad core vss rppd w=2u l=3.6u b=0                  $ about 500 Ohm, 0.25 uVrms of noise per pad

.ends
