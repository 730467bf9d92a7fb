* Bounded DC element
.subckt dc_element a b vdd vss
* limiting pair, gate and well on the outer terminal
Xpa mid a a a sg13_hv_pmos w=5u l=0.5u ng=4 $ Vgs = 0 when limiting, 0.2 pA at tt
Xpb mid b b b sg13_hv_pmos w=5u l=0.5u ng=4 $ mirror image of Xpa keeps the two bounds equal
.ends
