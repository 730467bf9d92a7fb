* Stage-2 folded-cascode OTA
.subckt stage2_ota inp inn outp outn ib vcm vdd vss
Xcore inp inn outp outn outp outn ib vcm vdd vss stage2_core
.ends

* core with the CM sense gates on their own pins (senp, senn) for loop-gain probing
.subckt stage2_core inp inn outp outn senp senn ib vcm vdd vss

* bias mirror from ib
Xpib ib ib vdd vdd sg13_hv_pmos w=6u l=1u $ 1 uA diode, unit for the PMOS mirrors
Xpt0 vbn0c ib vdd vdd sg13_hv_pmos w=6u l=1u $ 1 uA unit
Xpt1 vbn0 vbp vbn0c vdd sg13_hv_pmos w=6u l=0.5u $ cascode, holds the unit at the fold-node Vds
Xnt1 vbn0 vbn vbn0s vss sg13_hv_nmos w=2u l=1u $ cascode, unit sees the sink Vds
Xnt0 vbn0s vbn0 vss vss sg13_hv_nmos w=2u l=2u $ 1 uA, unit for the NMOS sinks
Xpc0 vbn ib vdd vdd sg13_hv_pmos w=6u l=1u $ 1 uA unit
Xnc0 vbn vbn vss vss sg13_hv_nmos w=1u l=10u $ cascode bias, weak W/L sets the sink headroom
Xnp0 vbp vbn vss vss sg13_hv_nmos w=1u l=10u $ fed from vbn so the bias has no zero-current state
Xpp0 vbp vbp vdd vdd sg13_hv_pmos w=1u l=3u $ cascode bias, weak W/L sets the source headroom

* input pair and tail
Xin1 fold1 inp tail vss sg13_hv_nmos w=60u l=0.5u ng=6 $ 8 uA near weak inversion for gm
Xin2 fold2 inn tail vss sg13_hv_nmos w=60u l=0.5u ng=6 $ 8 uA near weak inversion for gm
Xtail tailc vbn0 vss vss sg13_hv_nmos w=32u l=2u ng=4 $ 16 uA, 16 units
Xtailc tail vbn tailc vss sg13_hv_nmos w=32u l=1u ng=4 $ cascode, holds the tail at the sink Vds

* folding sources
Xpf1 fold1 ib vdd vdd sg13_hv_pmos w=72u l=1u ng=12 $ 12 uA, wide for a low Vdsat at 3.0 V
Xpf2 fold2 ib vdd vdd sg13_hv_pmos w=72u l=1u ng=12 $ 12 uA, wide for a low Vdsat at 3.0 V

* cascodes and sinks
Xpc1 outn vbp fold1 vdd sg13_hv_pmos w=24u l=0.5u ng=4 $ 4 uA weak inversion for headroom
Xpc2 outp vbp fold2 vdd sg13_hv_pmos w=24u l=0.5u ng=4 $ 4 uA weak inversion for headroom
Xnc1 outn vbn sink1 vss sg13_hv_nmos w=8u l=1u $ 4 uA, L for output resistance
Xnc2 outp vbn sink2 vss sg13_hv_nmos w=8u l=1u $ 4 uA, L for output resistance
Xns1 sink1 vbn0 vss vss sg13_hv_nmos w=2u l=2u $ 1 uA fixed
Xns2 sink2 vbn0 vss vss sg13_hv_nmos w=2u l=2u $ 1 uA fixed
Xnq1 sink1 cmfb vss vss sg13_hv_nmos w=6u l=2u $ 3 uA under CMFB
Xnq2 sink2 cmfb vss vss sg13_hv_nmos w=6u l=2u $ 3 uA under CMFB

* CM sense and reference, triode devices add linearly in the gate voltages
Xpcs css ib vdd vdd sg13_hv_pmos w=6u l=1u $ 1 uA unit
Xtsp css senp vss vss sg13_hv_nmos w=0.3u l=20u $ triode near 0.25 V, wide linear range
Xtsn css senn vss vss sg13_hv_nmos w=0.3u l=20u $ triode near 0.25 V, wide linear range
Xpcr csr ib vdd vdd sg13_hv_pmos w=6u l=1u $ 1 uA unit
Xtr1 csr vcm vss vss sg13_hv_nmos w=0.3u l=20u $ matches the sense pair
Xtr2 csr vcm vss vss sg13_hv_nmos w=0.3u l=20u $ matches the sense pair

* CM error pair
Xpet ctail ib vdd vdd sg13_hv_pmos w=12u l=1u $ 2 uA, 2 units
Xpes cmfb css ctail ctail sg13_hv_pmos w=3u l=1u $ 1 uA, small W lifts ctail for drain headroom
Xper cmref csr ctail ctail sg13_hv_pmos w=3u l=1u $ 1 uA, small W lifts ctail for drain headroom
Xnec cmfb vbn cmfbs vss sg13_hv_nmos w=2u l=1u $ cascode, diode sees the sink Vds
Xnes cmfbs cmfb vss vss sg13_hv_nmos w=2u l=2u $ mirrored 3x into each sink
Xnrc cmref vbn cmrefs vss sg13_hv_nmos w=2u l=1u $ balances the error pair
Xner cmrefs cmref vss vss sg13_hv_nmos w=2u l=2u $ balances the error pair
.ends
