* gain code 10: gain -4
* vref = (0.8 + 0.35 G) / (1 + G) = 0.44 V keeps the input at 0.35 V and the output at 0.8 V
.param code=2 gain=4 g1_on=1 g0_on=0
.param vref_code=0.44
.param vout_low=0.3 vout_high=1.3 vout_step=0.5
