* Electrode model
* Tissue held at vdd/2 through the ground electrode. Each signal source sits in the tissue
* in series with its recording electrode. Pass noisy=0 to silence the resistors in .noise.
* The tissue bias is a PWL so that a supply-ramp bench can ramp it with vdd.

.subckt electrode_rec tissue pad noisy=1
Rspread tissue dl 5k noisy={noisy}
Cdl dl pad 1n
Rct dl pad 50meg noisy={noisy}
.ends

.subckt electrode_ref tissue pad noisy=1
Rspread tissue dl 500 noisy={noisy}
Cdl dl pad 100n
Rct dl pad 1meg noisy={noisy}
.ends

.subckt electrode_gnd tissue noisy=1
Vmid mid 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Rgnd mid tissue 1k noisy={noisy}
.ends
