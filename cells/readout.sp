* readout: multiplexer, level shifters and pad buffers

.include level_up.sp
.include mux.sp
.include buffer.sp

.subckt readout inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 en0 en1 en2 en3 park rst_ch out_p out_n rst_hv rst_hv_b ib vcm_out vdd vss vddd
* shift selects, park and reset to vdd
XL0 en0 sel0 sel0_b vdd vss vddd level_up
XL1 en1 sel1 sel1_b vdd vss vddd level_up
XL2 en2 sel2 sel2_b vdd vss vddd level_up
XL3 en3 sel3 sel3_b vdd vss vddd level_up
XLP park park_hv park_hv_b vdd vss vddd level_up
XLR rst_ch rst_hv rst_hv_b vdd vss vddd level_up

* multiplexer
XMUX inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 sel0 sel0_b sel1 sel1_b sel2 sel2_b sel3 sel3_b park_hv park_hv_b shared_p shared_n vcm_out vdd vss mux

* pad buffers
XBIAS ib bn vdd vss buffer_bias
XBP shared_p out_p out_p bn vdd vss buffer
XBN shared_n out_n out_n bn vdd vss buffer

* wire loads
XWSP shared_p vss cparasitic c=20f $ multiplexer placed beside the buffers
XWSN shared_n vss cparasitic c=20f
XWI0 inp0 vss cparasitic c=30f $ runs from each channel
XWI1 inn0 vss cparasitic c=30f
XWI2 inp1 vss cparasitic c=30f
XWI3 inn1 vss cparasitic c=30f
XWI4 inp2 vss cparasitic c=30f
XWI5 inn2 vss cparasitic c=30f
XWI6 inp3 vss cparasitic c=30f
XWI7 inn3 vss cparasitic c=30f
XWOP out_p vss cparasitic c=100f $ route to the pad
XWON out_n vss cparasitic c=100f
XWB bn vss cparasitic c=50f
.ends readout
