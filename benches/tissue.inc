* Tissue, electrodes and tuning pins
* The bench places one source Vs<k> between s<k> and tissue for each recording electrode,
* and sets electrode_noisy and vtune.

Xgnd tissue electrode_gnd noisy={electrode_noisy}
Xe0 s0 e0 electrode_rec noisy={electrode_noisy}
Xe1 s1 e1 electrode_rec noisy={electrode_noisy}
Xe2 s2 e2 electrode_rec noisy={electrode_noisy}
Xe3 s3 e3 electrode_rec noisy={electrode_noisy}
Xeref tissue ref electrode_ref noisy={electrode_noisy}

* off-chip tuning DAC, 10 kOhm out
Vtune vtune_dac 0 {vtune}
Rt0 vtune_dac vtune0 10k noisy=0
Rt1 vtune_dac vtune1 10k noisy=0
Rt2 vtune_dac vtune2 10k noisy=0
Rt3 vtune_dac vtune3 10k noisy=0

* output pads
Cpad_p out_p 0 10p
Cpad_n out_n 0 10p
