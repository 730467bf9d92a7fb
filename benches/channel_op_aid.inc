* Operating-point aid for a bench of one channel, instance xdut
* A 1e21 H inductor across each C2 and C4 gives the floating LNA and stage-2 inputs a DC path
* that conducts under 2e-18 S at 0.1 mHz. A channel port goes by the bench's own net name.

Laidlp xdut.lip xdut.lon 1e21
Laidln xdut.lin xdut.lop 1e21
Laidsp xdut.sip out_n 1e21
Laidsn xdut.sin out_p 1e21
