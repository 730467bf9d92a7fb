akaspike whole_tone: four channels in turn, channel 0's LFP tone at 10 mVpp
* Channel 0 carries twice the specified LFP. The record must run to its end through every clock
* burst with this tone, which once stopped the solver at a clock edge.
.param window=20m lfp0_scale=2
.include whole.inc
.end
