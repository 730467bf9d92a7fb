* LNA telescopic cascode OTA

* The CMFB sense inputs have their own pins so that a testbench can open the CMFB loop.

.subckt lna_ota_core inp inn outp outn sensep sensen ib vcm vdd vss

* bias mirror
XPB ib ib vdd vdd sg13_hv_pmos w=4u l=4u               $ 1 uA reference diode
XPT tail ib vdd vdd sg13_hv_pmos w=20u l=4u ng=5       $ 5 uA tail
XPN vbn ib vdd vdd sg13_hv_pmos w=4u l=4u              $ 1 uA into the load replica
XNB vbn vbn vss vss sg13_hv_nmos w=4u l=32u            $ half of the fixed load

* input pair
XPI1 d1 inp tail tail sg13_hv_pmos w=600u l=2u ng=12   $ 2.5 uA weak inversion, area for flicker
XPI2 d2 inn tail tail sg13_hv_pmos w=600u l=2u ng=12

* cascodes
XPC1 outn vbpc d1 d1 sg13_hv_pmos w=60u l=1u ng=2      $ own well, keeps the input pair drain low
XPC2 outp vbpc d2 d2 sg13_hv_pmos w=60u l=1u ng=2
XNC1 outn vbnc s1 vss sg13_hv_nmos w=20u l=1u ng=2     $ weak inversion, small Vdsat
XNC2 outp vbnc s2 vss sg13_hv_nmos w=20u l=1u ng=2

* loads, fixed part and common-mode part
XNL1 s1 vbn vss vss sg13_hv_nmos w=7.6u l=32u           $ 2 uA strong inversion, area for flicker
XNL2 s2 vbn vss vss sg13_hv_nmos w=7.6u l=32u
XNM1 s1 cmd vss vss sg13_hv_nmos w=2u l=32u            $ 0.5 uA, trimmed by the CMFB
XNM2 s2 cmd vss vss sg13_hv_nmos w=2u l=32u

* continuous-time CMFB
XPF1 ct1 ib vdd vdd sg13_hv_pmos w=2u l=4u             $ 0.5 uA tail
XPF2 ct2 ib vdd vdd sg13_hv_pmos w=2u l=4u
XPA1 cmx sensep ct1 ct1 sg13_hv_pmos w=10u l=2u
XPR1 cmd vcm ct1 ct1 sg13_hv_pmos w=10u l=2u
XPA2 cmx sensen ct2 ct2 sg13_hv_pmos w=10u l=2u
XPR2 cmd vcm ct2 ct2 sg13_hv_pmos w=10u l=2u
XND cmd cmd vss vss sg13_hv_nmos w=2u l=32u            $ mirrors into the load trim devices
XNX cmx cmx vss vss sg13_hv_nmos w=2u l=32u            $ keeps both CMFB halves at equal Vds

* PMOS cascode gate
* A replica of the input pair sits at vcm, and a diode below its source drops one Vsg plus
* about 0.27 V, so the input pair drain follows vcm whatever the PMOS threshold does.
XPG rr ib vdd vdd sg13_hv_pmos w=2u l=4u               $ 0.5 uA
XPGR vss vcm rr rr sg13_hv_pmos w=60u l=2u ng=2        $ input pair density at 0.25 uA
XPGD vbpc vbpc rr rr sg13_hv_pmos w=1u l=4u            $ higher density sets the 0.27 V step
XNGS vbpc vbn vss vss sg13_hv_nmos w=1u l=32u           $ 0.25 uA sink

* NMOS cascode gate
XPK vbnc ib vdd vdd sg13_hv_pmos w=2u l=4u               $ 0.5 uA
XNKT vbnc vbnc nk vss sg13_hv_nmos w=4u l=1u           $ cascode density
XNKB nk nk vss vss sg13_hv_nmos w=20u l=1u ng=2        $ weak inversion, sets the load Vds

.ends

.subckt lna_ota inp inn outp outn ib vcm vdd vss
XCORE inp inn outp outn outp outn ib vcm vdd vss lna_ota_core
.ends
