akaspike startup: supply ramp, reset held, then released with no input

.include ../cells/akaspike.sp
.include electrode.inc
.include modes.inc
.include clock.inc
.param electrode_noisy=1 vtune={vtune_lfp}
.param release=250m
.include tissue.inc

* both supplies ramp in 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})

Vs0 s0 tissue dc 0
Vs1 s1 tissue dc 0
Vs2 s2 tissue dc 0
Vs3 s3 tissue dc 0

* Charging C1 at power-up moves the recording electrode's double layer, which settles through
* its 50 MOhm in about 50 ms, so rst_n is held low for 250 ms after the supplies are up.
Vrst rst_n_drive 0 pwl(0 0 {release} 0 {release+1n} {vddd})
Vsel0 sel0_drive 0 0
Vsel1 sel1_drive 0 0
Xburst0 clk_drive 0 clk_burst start={release-250n}
Vrelease release_probe 0 {release}
Rrelease release_probe 0 1meg

Xdut e0 e1 e2 e3 ref out_p out_n vtune0 vtune1 vtune2 vtune3 sel0 sel1 clk rst_n vdd 0 vddd akaspike

* KLU, because the sparse solver's pivoting fails at the first time step of the whole core
.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n @n.xdut.xcore.xbias.xmn1.nsg13_hv_nmos[ids]
let release = @vrelease[dc]
let stop = release + 200m
tran 100n $&stop 0 1m uic
let iref = @n.xdut.xcore.xbias.xmn1.nsg13_hv_nmos[ids]
let vout = v(out_p) - v(out_n)
wrdata startup.txt iref vout
echo "ramp_end 10e-6" > startup_params.txt
echo "release $&release" >> startup_params.txt
echo "band 0.1" >> startup_params.txt
.endc
.end
