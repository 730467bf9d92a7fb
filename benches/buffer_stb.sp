buffer loop gain into the 10 pF pad

.include ../cells/bias.sp
.include ../cells/buffer.sp

Vdd vdd 0 {vdd}

* bias cell, unused outputs sink from vdd
Xbias vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ibr vcm_lna vcm_out vdd 0 bias
Xbb ibr bn vdd 0 buffer_bias

* break the loop at the inverting gate, which draws no current
Xbuf vcm_out inm out bn vdd 0 buffer
Vloop inm out dc 0 ac 1
Cpad out 0 10p

.control
* check the operating point first
op
echo "buffer output $&v(out) V, supply $&i(vdd) A with the bias cell"

* sweep the open loop
ac dec 50 100 1g
let loop = -v(out)/v(inm)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac gbw_hz when loop_db=0 fall=1
meas ac phase_at_gbw find loop_phase at=gbw_hz
meas ac gain_100hz_db find loop_db at=100
let pm = 180 + phase_at_gbw
let gbw = gbw_hz/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
.endc
.end
