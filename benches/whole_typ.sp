akaspike whole_typ: four channels in turn, 40 ms windows
.param window=40m lfp0_scale=1
.include whole.inc
.end
