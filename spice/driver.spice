* driver: inverting gain of -2 around the op-amp
.include ota.spice
.subckt driver vdd vss vin vref ibias pd vout
xota vdd vss vref inn ibias pd vout ota
xres vin inn vout vss gain_res
.ends driver
