* Stage-2 loop gain, differential and common mode
.include ../cells/stage2_ota.sp
.include ../cells/dc_element.sp
.include ../cells/dc_bias.sp
.include ../cells/bias.sp

* supplies, the OTA on its own supply branch
vdd vdd 0 {vdd}
vss vss 0 0
vdds vdds vdd 0
vrst rst vss 0
vrstb rst_b vss {vdd}

* bias cell, spare current pins on diode loads
Xbias ibl0 ibl1 ibl2 ibl3 ib ibs1 ibs2 ibs3 ibd ibd1 ibd2 ibd3 ibr vcml vcm vdd vss bias
Xl0 ibl0 ibl0 vdd vdd sg13_hv_pmos w=6u l=1u
Xl1 ibl1 ibl1 vdd vdd sg13_hv_pmos w=6u l=1u
Xl2 ibl2 ibl2 vdd vdd sg13_hv_pmos w=6u l=1u
Xl3 ibl3 ibl3 vdd vdd sg13_hv_pmos w=6u l=1u
Xl5 ibs1 ibs1 vdd vdd sg13_hv_pmos w=6u l=1u
Xl6 ibs2 ibs2 vdd vdd sg13_hv_pmos w=6u l=1u
Xl7 ibs3 ibs3 vdd vdd sg13_hv_pmos w=6u l=1u
Xl8 ibr ibr vdd vdd sg13_hv_pmos w=6u l=1u
Xl9 ibd1 ibd1 vdd vdd sg13_hv_pmos w=6u l=1u
Xl10 ibd2 ibd2 vdd vdd sg13_hv_pmos w=6u l=1u
Xl11 ibd3 ibd3 vdd vdd sg13_hv_pmos w=6u l=1u

* DC element bias
Xdb ibd vcm ga nb vdd vss dc_bias

* LNA outputs at vcm_lna behind a high impedance and 12 pF
Rlp vcml lnap 10meg
Rln vcml lnan 10meg
Clp lnap vss 12p
Cln lnan vss 12p

* input and feedback capacitors
X3p lnap inp cap_cmim w=36.5u l=36.5u
X3n lnan inn cap_cmim w=36.5u l=36.5u
X4p outn inp cap_cmim w=11.55u l=11.55u
X4n outp inn cap_cmim w=11.55u l=11.55u

* DC elements and open reset switches
Xdp inp outn ga nb vdd vss dc_element
Xdn inn outp ga nb vdd vss dc_element
Xrnp inp rst outn vss sg13_hv_nmos w=1u l=0.5u
Xrpp inp rst_b outn vdd sg13_hv_pmos w=0.5u l=0.5u
Xrnn inn rst outp vss sg13_hv_nmos w=1u l=0.5u
Xrpn inn rst_b outp vdd sg13_hv_pmos w=0.5u l=0.5u

* OTA core with its CM sense on the network side of the probes
Xota inp inn oap oan outp outn ib vcm vdds vss stage2_core

* break the loop at the OTA outputs
Vprp outp oap dc 0 ac 0
Vprn outn oan dc 0 ac 0
Iprp vss oap dc 0 ac 0
Iprn vss oan dc 0 ac 0

* route and multiplexer load
Cwp outp vss 1.2p
Cwn outn vss 1.2p
Cmp outp vss 60f
Cmn outn vss 60f

* Start the op near the balance point, inside the OTA too. The stage-2 inputs are held only by
* the femtoampere elements, and gmin stepping cannot recover once Newton fails from a cold start.
.nodeset v(inp)=1.8 v(inn)=1.8 v(outp)=1.8 v(outn)=1.8 v(oap)=1.8 v(oan)=1.8
.nodeset v(xota.tail)=0.95 v(xota.fold1)=2.7 v(xota.fold2)=2.7 v(xota.vbp)=1.85 v(xota.vbn)=1.1
.nodeset v(xota.vbn0)=0.75 v(xota.cmfb)=0.75 v(xota.css)=0.26 v(xota.csr)=0.26
.nodeset v(vcm)=1.8 v(vcml)=1.2 v(lnap)=1.2 v(lnan)=1.2
.nodeset v(ga)=1.5 v(xdp.gb)=1.5 v(xdn.gb)=1.5 v(nb)=0.45

.control
* check the operating point
op
let idd_ua = -i(vdds)*1e6
let outcm = (v(outp)+v(outn))/2
echo "idd_ua = $&idd_ua"
let vcmout = v(vcm)
echo "out_cm_v = $&outcm"
echo "vcm_out_v = $&vcmout"

* inject a differential voltage
alter @vprp[acmag]=1
alter @vprn[acmag]=-1
ac dec 40 1k 1g
let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))

* inject a differential current
alter @vprp[acmag]=0
alter @vprn[acmag]=0
alter @iprp[acmag]=1
alter @iprn[acmag]=-1
ac dec 40 1k 1g
let inet = -(i(vprp)-i(vprn))
let ti = (2-inet)/inet
let tdiff = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(tdiff)
let tph = 180/pi*phase(tdiff)
meas ac fc_diff when tdb=0 cross=last
meas ac ph_diff find tph at=fc_diff
meas ac gain_diff find tdb at=1k
let pmd = 180+ph_diff
let fcd = fc_diff/1e6
echo "fc_diff_mhz = $&fcd"
echo "pm_diff_deg = $&pmd"

* inject a common-mode voltage
alter @iprp[acmag]=0
alter @iprn[acmag]=0
alter @vprp[acmag]=1
alter @vprn[acmag]=1
ac dec 40 1k 1g
let tv = -(v(oap)+v(oan))/(v(outp)+v(outn))

* inject a common-mode current
alter @vprp[acmag]=0
alter @vprn[acmag]=0
alter @iprp[acmag]=1
alter @iprn[acmag]=1
ac dec 40 1k 1g
let inet = -(i(vprp)+i(vprn))
let ti = (2-inet)/inet
let tcm = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tdb = db(tcm)
let tph = 180/pi*phase(tcm)
meas ac fc_cm when tdb=0 cross=last
meas ac ph_cm find tph at=fc_cm
let pmc = 180+ph_cm
let fcc = fc_cm/1e6
echo "fc_cm_mhz = $&fcc"
echo "pm_cm_deg = $&pmc"
.endc
.end
