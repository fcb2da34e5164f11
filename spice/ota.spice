* ota: two-stage Miller op-amp with its bias
.include core.spice
.subckt ota vdd vss inp inn ibias pd vout
xbias vdd vss ibias pd vbp bias
xcore vdd vss inp inn vbp pd vout core
.ends ota
