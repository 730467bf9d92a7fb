* level shifter, vddd to vdd

.subckt level_up in out out_b vdd vss vddd
* input inverter on vddd
XMIN in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u $ light load, only one hv gate
XMIP in_b in vddd vddd sg13_lv_pmos w=1u l=0.13u

* pull-down pair
* The hv gates see only vddd (1.08 V at the slow corner), so the pair is
* made several times stronger than the latch PMOS it must overcome.
XMN1 set_b in vss vss sg13_hv_nmos w=4u l=0.45u $ about 4x the latch PMOS at ss, 1.08 V
XMN2 set in_b vss vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled latch
XMP1 set_b set vdd vdd sg13_hv_pmos w=0.5u l=2u $ weak, long L, loses the fight to MN1/MN2
XMP2 set set_b vdd vdd sg13_hv_pmos w=0.5u l=2u

* output drivers
XMON1 out set_b vss vss sg13_hv_nmos w=2u l=0.45u $ drives the 0.2 pF reset line in about 1 ns
XMOP1 out set_b vdd vdd sg13_hv_pmos w=4u l=0.45u
XMON2 out_b set vss vss sg13_hv_nmos w=2u l=0.45u
XMOP2 out_b set vdd vdd sg13_hv_pmos w=4u l=0.45u
.ends level_up
