* gain code 10: gain -4
* vout = vref - G (vin - vref) with vref at 0.5 V at every code; vin's window maps onto vout's
.param code=2 gain=4 g1_on=1 g0_on=0
.param vref_code=0.5 vin_centre=0.425 vout_centre=0.8
.param vout_low=0.3 vout_high=1.3 vout_step=0.5
