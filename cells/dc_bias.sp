* DC element bias
.subckt dc_bias ib vcm ga nb vdd vss

* scale ib down
XPD ib ib vdd vdd sg13_hv_pmos w=6u l=1u $ 1 uA diode, the OTA unit
XPO nb ib vdd vdd sg13_hv_pmos w=0.5u l=10u $ about 8 nA
XND nb nb vss vss sg13_hv_nmos w=10u l=1u $ weak inversion, 1/210 of its current in each sink

* set the a-side gate
* The a-side bound assumes the stage-2 inputs sit at vcm and moves about 3% per mV of error.
XMR ga ga vcm vcm sg13_hv_pmos w=2.5u l=1u $ matches the replica in each element
XNS ga nb vss vss sg13_hv_nmos w=1u l=100u $ matches the sink in each element
.ends
