* ota: two-stage Miller op-amp with its bias; vbpa and vbpb gate the code's tail units
.include core.spice
.subckt ota vdd vss inp inn ibias pd vout vbp vbpa vbpb
xbias vdd vss ibias pd vbp bias
xcore vdd vss inp inn vbp vbpa vbpb pd vout core
.ends ota
