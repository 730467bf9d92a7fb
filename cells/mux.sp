* differential 4:1 multiplexer with park

* Transmission gate. The PMOS carries the upper half of the swing and
* the NMOS, with its body at vss, the lower half.
.subckt mux_switch a b on on_b vdd vss
XMN a on b vss sg13_hv_nmos w=1u l=0.45u $ RC with the shared node stays under 1 ns
XMP a on_b b vdd sg13_hv_pmos w=2u l=0.45u $ carries the upper half, where the NMOS body effect bites
.ends mux_switch

.subckt mux inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b park park_b outp outn vcm_out vdd vss
* channel switches
XSP0 inp0 outp sel0 sel0_b vdd vss mux_switch
XSN0 inn0 outn sel0 sel0_b vdd vss mux_switch
XSP1 inp1 outp sel1 sel1_b vdd vss mux_switch
XSN1 inn1 outn sel1 sel1_b vdd vss mux_switch
XSP2 inp2 outp sel2 sel2_b vdd vss mux_switch
XSN2 inn2 outn sel2 sel2_b vdd vss mux_switch
XSP3 inp3 outp sel3 sel3_b vdd vss mux_switch
XSN3 inn3 outn sel3 sel3_b vdd vss mux_switch

* park both shared nodes at vcm_out
XPP vcm_out outp park park_b vdd vss mux_switch
XPN vcm_out outn park park_b vdd vss mux_switch
.ends mux
