* driver: inverting gain of -1, -2, -4 or -8 around the op-amp, code = 2 g1 + g0
.include ota.spice
.subckt driver vdd vss vin vref ibias pd g1 g0 vout
xota vdd vss vref inn ibias pd vout vbp vbpa vbpb ota
xnet vin inn vout g1 g0 vdd vss vbp vbpa vbpb gain_net
.ends driver
