* channel capacitors for the model's netlist reader
.subckt channel e ref vtune rst rst_b out_p out_n ib_lna ib_s2 ib_dc vcm_lna vcm_out vdd vss
XPE e ce vdd vss pad_in
XC1P lip ce cap_cmim w=100u l=100u                  $ 15.016 pF
XC1N lin ref cap_cmim
+ w=100u l=100u
XC2P lip lon cap_cmim w=10u l=10u m=2               $ two units, 0.3032 pF
XC2N lin lop cap_cmim w=20u l=10u                   ; 0.3024 pF
Cw1 lin lop 0.8f
XC3P sip lop cap_cmim w=20u l=20u
XC3N sin lon cap_cmim w=20u l=20u
XC4P sip out_n cap_cmim w=10u l=10u
XC4N sin out_p cap_cmim w=10u l=10u
Cw2 sip out_n c=2f
XD0 vss vss cap_cmim w=10u l=10u
XCL lop lon cap_cmim w=50u l=50u
XS sip sin out_p out_n ib_s2 vcm_out vdd vss stage2_ota
.ends channel
