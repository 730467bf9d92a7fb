* Tuning-pin settings
* vtune_lfp is the one LFP-mode value that the datasheet gives.
.param vtune_lfp=1.48
