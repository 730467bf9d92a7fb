akaspike whole: four channels in turn, 20 ms windows
.param window=20m
.include whole.inc
.end
