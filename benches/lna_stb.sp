LNA differential and common-mode loop gains
.include ../cells/bias.sp
.include ../cells/pad_in.sp
.include ../cells/lna_ota.sp
.include ../benches/electrode.inc

.param vtune_lfp=1.48

* supply, bias and control pins
VDD vdd 0 {vdd}
XB ibl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vcm_lna vcm_out vdd 0 bias
VTUNE vtune 0 {vtune_lfp}
VRST rst 0 0

* electrodes, with a differential test tone in the tissue
XGND tissue electrode_gnd noisy=0
VSIG tissue_e tissue dc 0 ac 0
XEE tissue_e e electrode_rec noisy=0
XER tissue ref electrode_ref noisy=0
XPE e ce vdd 0 pad_in
XPR ref cr vdd 0 pad_in

* feedback network, as in the channel cell
XC1P lip ce cap_cmim w=97u l=97u
XC1N lin cr cap_cmim w=97u l=97u
XC2P lip yon cap_cmim w=15.22u l=15.22u
XC2N lin yop cap_cmim w=15.22u l=15.22u
XRP yon vtune lip 0 sg13_hv_nmos w=0.3u l=1u
XRN yop vtune lin 0 sg13_hv_nmos w=0.3u l=1u
XSP yon rst lip 0 sg13_hv_nmos w=0.5u l=1u
XSN yop rst lin 0 sg13_hv_nmos w=0.5u l=1u
XCL yop yon cap_cmim w=77u l=77u
XWIP lip 0 cparasitic c=50f
XWIN lin 0 cparasitic c=50f
XWOP yop 0 cparasitic c=100f
XWON yon 0 cparasitic c=100f

* wire loads of the pads and the OTA, which the drawn channel carries in its extraction
XWPE e 0 cparasitic c=50f
XWCE ce 0 cparasitic c=20f
XWPR ref 0 cparasitic c=50f
XWCR cr 0 cparasitic c=20f
XWT xl.tail 0 cparasitic c=50f
XWBP xl.vbpc 0 cparasitic c=20f
XWBN xl.vbnc 0 cparasitic c=20f
XWCM xl.cmd 0 cparasitic c=10f

* stage-2 input, C3 into its virtual ground
VS2 s2in 0 1.8
XC3P s2in yop cap_cmim w=36.5u l=36.5u
XC3N s2in yon cap_cmim w=36.5u l=36.5u

* Hold each LNA input at its output level in the operating point. With the pseudo-resistors
* below 1e-13 S (LFP at tt and slow) ngspice finds no operating point and its transient
* fallback leaves the inputs where the supply ramp coupled them. The inductors are open
* at every frequency analysed here.
LDP lip yon 1e21
LDN lin yop 1e21

* OTA with both loops opened by probes
* The differential probes sit at the OTA outputs, the common-mode probes at the CMFB sense pins.
XL lip lin xop xon snp snn ibl0 vcm_lna vdd 0 lna_ota_core
VBP yop xop dc 0 ac 0
VBN yon xon dc 0 ac 0
IBP 0 yop dc 0 ac 0
IBN 0 yon dc 0 ac 0
VSP snp yop dc 0 ac 0
VSN snn yon dc 0 ac 0
ISP 0 snp dc 0 ac 0
ISN 0 snn dc 0 ac 0

.control
set noaskquit
op
let vcm_out_lna = (v(yop)+v(yon))/2
print vcm_out_lna v(lip) v(vcm_lna)

* search the spike setting (fL = 300 Hz) by bisection
alter @VSIG[acmag] = 1
set vlo = 1.5
set vhi = 2.1
repeat 9
  let vmid = ($vlo+$vhi)/2
  set vmid = "$&vmid"
  alter VTUNE dc = $vmid
  ac dec 20 1 100k
  let glna = db(v(yop)-v(yon))
  meas ac gmid find glna at=5k
  let g3 = gmid-3
  meas ac flna when glna=g3 rise=1
  if flna > 300
    set vhi = "$vmid"
  else
    set vlo = "$vmid"
  end
end
let vspike = ($vlo+$vhi)/2
set vspike = "$&vspike"
echo "vtune_spike_v = $vspike"
alter @VSIG[acmag] = 0

set pmd = 999
set pmc = 999
foreach vt 1.48 $vspike
  alter VTUNE dc = $vt

  * differential loop, voltage then current injection at the OTA outputs
  alter @VBP[acmag] = 0.5
  alter @VBN[acmag] = -0.5
  ac dec 40 10 1g
  let tv = -(v(xop)-v(xon))/(v(yop)-v(yon))
  set vplot = "$curplot"
  alter @VBP[acmag] = 0
  alter @VBN[acmag] = 0
  alter @IBP[acmag] = 0.5
  alter @IBN[acmag] = -0.5
  ac dec 40 10 1g
  alter @IBP[acmag] = 0
  alter @IBN[acmag] = 0
  let isrc = i(VBP)-i(VBN)
  let ti = isrc/(1-isrc)
  let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*ph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180+phu
  if pm > 180
    let pm = pm-360
  end
  echo "vtune $vt differential: ugf_hz $&fu pm_deg $&pm"
  if pm < $pmd
    set pmd = "$&pm"
  end

  * common-mode loop, opened at the CMFB sense pins
  alter @VSP[acmag] = 0.5
  alter @VSN[acmag] = 0.5
  ac dec 40 10 1g
  let tv = -(v(yop)+v(yon))/(v(snp)+v(snn))
  set vplot = "$curplot"
  alter @VSP[acmag] = 0
  alter @VSN[acmag] = 0
  alter @ISP[acmag] = 0.5
  alter @ISN[acmag] = 0.5
  ac dec 40 10 1g
  alter @ISP[acmag] = 0
  alter @ISN[acmag] = 0
  let isrc = i(VSP)+i(VSN)
  let ti = isrc/(1-isrc)
  let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*ph(t)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180+phu
  if pm > 180
    let pm = pm-360
  end
  echo "vtune $vt common mode: ugf_hz $&fu pm_deg $&pm"
  if pm < $pmc
    set pmc = "$&pm"
  end
end

echo "pm_diff_deg = $pmd"
echo "pm_cm_deg = $pmc"
.endc
.end
