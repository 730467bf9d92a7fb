* Channel wire loads for the schematic

* The drawn channel carries its wiring in its extraction. While the whole-circuit benches still
* simulate the schematic channel, it gets these estimates through its expanded node names
* (xch0.lip and so on). Remove the instances once those benches take the extraction.
.subckt channel_wires lip lin lop lon sip sin pad core tail vbpc vbnc cmd vss
XWIP lip vss cparasitic c=50f
XWIN lin vss cparasitic c=50f
XWOP lop vss cparasitic c=100f
XWON lon vss cparasitic c=100f
XWSP sip vss cparasitic c=30f
XWSN sin vss cparasitic c=30f
XWP pad vss cparasitic c=50f
XWC core vss cparasitic c=20f
XWT tail vss cparasitic c=50f
XWBP vbpc vss cparasitic c=20f
XWBN vbnc vss cparasitic c=20f
XWCM cmd vss cparasitic c=10f
.ends
