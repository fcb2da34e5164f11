* gain code 00: gain -1
* vout = vref - G (vin - vref) with vref at 0.5 V at every code; vin's window maps onto vout's
.param code=0 gain=1 g1_on=0 g0_on=0
.param vref_code=0.5 vin_centre=0.35 vout_centre=0.65
.param vout_low=0.4 vout_high=0.9 vout_step=0.25
