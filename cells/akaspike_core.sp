* akaspike analog core

.include pad_in.sp
.include channel.sp
.include readout.sp
.include bias.sp

.subckt akaspike_core e0 e1 e2 e3 ref out_p out_n vtune0 vtune1 vtune2 vtune3
+ en0 en1 en2 en3 park rst_ch vdd vss vddd

* reference pad, shared by the four channels
Xpad_ref ref ref_core vdd vss pad_in

Xbias ibl0 ibl1 ibl2 ibl3 ibs0 ibs1 ibs2 ibs3 ibd0 ibd1 ibd2 ibd3 ibr vcm_lna vcm_out vdd vss bias

Xch0 e0 ref_core vtune0 rst_hv rst_hv_b outp0 outn0 ibl0 ibs0 ibd0 vcm_lna vcm_out vdd vss channel
Xch1 e1 ref_core vtune1 rst_hv rst_hv_b outp1 outn1 ibl1 ibs1 ibd1 vcm_lna vcm_out vdd vss channel
Xch2 e2 ref_core vtune2 rst_hv rst_hv_b outp2 outn2 ibl2 ibs2 ibd2 vcm_lna vcm_out vdd vss channel
Xch3 e3 ref_core vtune3 rst_hv rst_hv_b outp3 outn3 ibl3 ibs3 ibd3 vcm_lna vcm_out vdd vss channel

Xreadout outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 en0 en1 en2 en3 park rst_ch
+ out_p out_n rst_hv rst_hv_b ibr vcm_out vdd vss vddd readout

* wire loads between blocks
* The drawn channel carries its own wiring, so the routes between the blocks are estimated here:
* the reference pad, each channel's output to the multiplexer and each tuning pin.
Xw_refpad ref vss cparasitic c=50f
Xw_refcore ref_core vss cparasitic c=20f
Xw_ref ref_core vss cparasitic c=400f
Xw_op0 outp0 vss cparasitic c=1.2p
Xw_on0 outn0 vss cparasitic c=1.2p
Xw_op1 outp1 vss cparasitic c=1.2p
Xw_on1 outn1 vss cparasitic c=1.2p
Xw_op2 outp2 vss cparasitic c=1.2p
Xw_on2 outn2 vss cparasitic c=1.2p
Xw_op3 outp3 vss cparasitic c=1.2p
Xw_on3 outn3 vss cparasitic c=1.2p
Xw_vt0 vtune0 vss cparasitic c=50f
Xw_vt1 vtune1 vss cparasitic c=50f
Xw_vt2 vtune2 vss cparasitic c=50f
Xw_vt3 vtune3 vss cparasitic c=50f
Xw_rst rst_hv vss cparasitic c=300f
Xw_rstb rst_hv_b vss cparasitic c=300f
Xw_vcml vcm_lna vss cparasitic c=300f
Xw_vcmo vcm_out vss cparasitic c=300f
.ends
