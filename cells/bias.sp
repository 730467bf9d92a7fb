* Bias reference

.subckt bias ibl0 ibl1 ibl2 ibl3 ibs0 ibs1 ibs2 ibs3 ibd0 ibd1 ibd2 ibd3 ibr vcm_lna vcm_out vdd vss

* beta multiplier core, about 2 uA PTAT
XMN1 nb nb vss vss sg13_hv_nmos w=20u l=1u ng=2        $ W/L 20, weak inversion at 2 uA
XMN2 pb nb nsrc vss sg13_hv_nmos w=160u l=1u ng=16     $ K = 8, sets n UT ln(K) across RB
XRB nsrc vss vss rppd w=0.5u l=66u b=0                 $ about 34 kOhm for 2 uA
XMP1 nb pb vdd vdd sg13_hv_pmos w=8u l=4u              $ long L, mirror error under 2% at 3.6 V
XMP2 pb pb vdd vdd sg13_hv_pmos w=8u l=4u

* start-up
* MS1 is a weak always-on pull-up. Until the core conducts, st is high and MS3 injects
* current from pb into nb; once nb rises, MS2 pulls st low and MS3 turns off.
XMS1 st vss vdd vdd sg13_hv_pmos w=0.5u l=100u         $ tens of nA at 3.6 V
XMS2 st nb vss vss sg13_hv_nmos w=10u l=1u             $ overpowers MS1 at the running nb
XMS3 pb st nb vss sg13_hv_nmos w=1u l=1u               $ kick, off once st is low

* distribution, 1 uA sunk from each pin
XMP3 nd pb vdd vdd sg13_hv_pmos w=8u l=4u              $ 2 uA copy into the long-L diode
XMD nd nd vss vss sg13_hv_nmos w=8u l=4u               $ L 4u keeps DIBL error small at 2.5 V
XOL0 ibl0 nd vss vss sg13_hv_nmos w=4u l=4u            $ half of MD, 1 uA
XOL1 ibl1 nd vss vss sg13_hv_nmos w=4u l=4u
XOL2 ibl2 nd vss vss sg13_hv_nmos w=4u l=4u
XOL3 ibl3 nd vss vss sg13_hv_nmos w=4u l=4u
XOS0 ibs0 nd vss vss sg13_hv_nmos w=4u l=4u
XOS1 ibs1 nd vss vss sg13_hv_nmos w=4u l=4u
XOS2 ibs2 nd vss vss sg13_hv_nmos w=4u l=4u
XOS3 ibs3 nd vss vss sg13_hv_nmos w=4u l=4u
XOD0 ibd0 nd vss vss sg13_hv_nmos w=4u l=4u
XOD1 ibd1 nd vss vss sg13_hv_nmos w=4u l=4u
XOD2 ibd2 nd vss vss sg13_hv_nmos w=4u l=4u
XOD3 ibd3 nd vss vss sg13_hv_nmos w=4u l=4u
XOR ibr nd vss vss sg13_hv_nmos w=4u l=4u

* common-mode references
* The string runs on a PTAT copy and ends in an NMOS diode, whose falling Vgs offsets most of
* the PTAT rise, so vcm_lna stays near 1.2 V over 0 to 70 C and follows the NMOS threshold
* like the pseudo-resistors do. Neither level follows vdd.
XMP4 vcm_out pb vdd vdd sg13_hv_pmos w=20u l=4u        $ 2.5 x core, about 5 uA
XR1 vcm_out vcm_lna vss rppd w=0.5u l=227u b=0         $ about 120 kOhm, vcm_out - vcm_lna = 0.6 V
XR2 vcm_lna ncm vss rppd w=0.5u l=217u b=0             $ about 120 kOhm, PTAT part of vcm_lna
XMCM ncm ncm vss vss sg13_hv_nmos w=30u l=1u ng=3      $ Vgs near 0.6 V at 5 uA, CTAT part
XCO vcm_out vss cap_cmim w=58u l=58u                   $ 5 pF, holds vcm_out when park shares charge
XCL vcm_lna vss cap_cmim w=37u l=37u                   $ 2 pF decoupling

* wire loads
XW1 vcm_out vss cparasitic c=200f
XW2 vcm_lna vss cparasitic c=200f
XW3 nd vss cparasitic c=100f
.ends
