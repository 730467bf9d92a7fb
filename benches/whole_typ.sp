akaspike whole_typ: four channels in turn, 40 ms windows
.param window=40m
.include whole.inc
.end
