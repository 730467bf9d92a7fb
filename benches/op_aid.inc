* Operating-point aid for the small-signal benches
* The LNA and stage-2 inputs connect to the rest of the circuit only through 1e-16 to 1e-12 S
* once the reset switches are open, which is below what the device currents resolve in the
* Newton iterations, so ngspice finds no DC point. A 1e21 H inductor across each C2 and C4
* fixes it and conducts under 2e-18 S at 0.1 mHz, far below the pseudo-resistors and the DC
* elements. Nodes inside the channel go by their expanded names, and a channel port by the
* name that the core gives it.

Laid0lp xdut.xch0.lip xdut.xch0.lon 1e21
Laid0ln xdut.xch0.lin xdut.xch0.lop 1e21
Laid0sp xdut.xch0.sip xdut.outn0 1e21
Laid0sn xdut.xch0.sin xdut.outp0 1e21
Laid1lp xdut.xch1.lip xdut.xch1.lon 1e21
Laid1ln xdut.xch1.lin xdut.xch1.lop 1e21
Laid1sp xdut.xch1.sip xdut.outn1 1e21
Laid1sn xdut.xch1.sin xdut.outp1 1e21
Laid2lp xdut.xch2.lip xdut.xch2.lon 1e21
Laid2ln xdut.xch2.lin xdut.xch2.lop 1e21
Laid2sp xdut.xch2.sip xdut.outn2 1e21
Laid2sn xdut.xch2.sin xdut.outp2 1e21
Laid3lp xdut.xch3.lip xdut.xch3.lon 1e21
Laid3ln xdut.xch3.lin xdut.xch3.lop 1e21
Laid3sp xdut.xch3.sip xdut.outn3 1e21
Laid3sn xdut.xch3.sin xdut.outp3 1e21

* Start the Newton iterations near the balance point of each channel, because one fixed mismatch
* seed at tt lost the operating point from the default start. The values only seed the first
* iteration.
.nodeset v(xdut.xch0.lip)=1.2 v(xdut.xch0.lin)=1.2 v(xdut.xch0.lop)=1.2 v(xdut.xch0.lon)=1.2
.nodeset v(xdut.xch0.sip)=1.85 v(xdut.xch0.sin)=1.85 v(xdut.outp0)=1.85 v(xdut.outn0)=1.85
.nodeset v(xdut.xch1.lip)=1.2 v(xdut.xch1.lin)=1.2 v(xdut.xch1.lop)=1.2 v(xdut.xch1.lon)=1.2
.nodeset v(xdut.xch1.sip)=1.85 v(xdut.xch1.sin)=1.85 v(xdut.outp1)=1.85 v(xdut.outn1)=1.85
.nodeset v(xdut.xch2.lip)=1.2 v(xdut.xch2.lin)=1.2 v(xdut.xch2.lop)=1.2 v(xdut.xch2.lon)=1.2
.nodeset v(xdut.xch2.sip)=1.85 v(xdut.xch2.sin)=1.85 v(xdut.outp2)=1.85 v(xdut.outn2)=1.85
.nodeset v(xdut.xch3.lip)=1.2 v(xdut.xch3.lin)=1.2 v(xdut.xch3.lop)=1.2 v(xdut.xch3.lon)=1.2
.nodeset v(xdut.xch3.sip)=1.85 v(xdut.xch3.sin)=1.85 v(xdut.outp3)=1.85 v(xdut.outn3)=1.85
