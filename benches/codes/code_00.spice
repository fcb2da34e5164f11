* gain code 00: gain -1
* vref = (0.8 + 0.35 G) / (1 + G) = 0.575 V keeps the input at 0.35 V and the output at 0.8 V
.param code=0 gain=1 g1_on=0 g0_on=0
.param vref_code=0.575
.param vout_low=0.55 vout_high=1.05 vout_step=0.25
