akaspike whole: four channels in turn, 20 ms windows
.param window=20m lfp0_scale=1
.include whole.inc
.end
