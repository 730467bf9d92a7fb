* Bounded DC element
.subckt dc_element a b ga nb vdd vss

* limit each direction, wells on the outer terminals
XM1 mid ga a a sg13_hv_pmos w=0.5u l=50u $ bound out of a, W/L 1/250 of the replica
XM2 mid gb b b sg13_hv_pmos w=0.5u l=50u $ bound out of b, matches XM1

* bias XM2 from b
* The replica current is drawn from b, never from a, because any DC current at a must pass
* through the element itself.
XMR gb gb b b sg13_hv_pmos w=2.5u l=1u $ replica, ratio to XM1 holds within 10% over corners
XMS gb nb vss vss sg13_hv_nmos w=1u l=100u $ about 40 pA, long L keeps it flat over the b swing
.ends
