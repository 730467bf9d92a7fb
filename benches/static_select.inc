* Static selection for AC and noise benches
* These analyses cannot clock select_ctrl, so the readout's 1.2 V inputs are driven from
* vddd through 1 kOhm. The bench sets on0 to on3 (1 selects that channel), reset_hold
* and reset_release.

Ven0 en0_drive 0 {vddd*on0}
Ven1 en1_drive 0 {vddd*on1}
Ven2 en2_drive 0 {vddd*on2}
Ven3 en3_drive 0 {vddd*on3}
Ren0 en0_drive en0 1k noisy=0
Ren1 en1_drive en1 1k noisy=0
Ren2 en2_drive en2 1k noisy=0
Ren3 en3_drive en3 1k noisy=0
Rpark park 0 1k noisy=0
* reset_hold=1 keeps the channel resets closed until reset_release (transient benches)
Vrst rst_drive 0 pwl(0 {vddd*reset_hold} {reset_release} {vddd*reset_hold} {reset_release+1n} 0)
Rrst rst_drive rst_ch 1k noisy=0

Xdut e0 e1 e2 e3 ref out_p out_n vtune0 vtune1 vtune2 vtune3 en0 en1 en2 en3 park rst_ch
+ vdd 0 vddd akaspike_core
