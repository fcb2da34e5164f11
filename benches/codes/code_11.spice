* gain code 11: gain -8
* vout = vref - G (vin - vref) with vref at 0.5 V at every code; vin's window maps onto vout's
.param code=3 gain=8 g1_on=1 g0_on=1
.param vref_code=0.5 vin_centre=0.4625 vout_centre=0.8
.param vout_low=0.3 vout_high=1.3 vout_step=0.5
