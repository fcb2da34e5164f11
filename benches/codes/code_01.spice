* gain code 01: gain -2
* vref = (0.8 + 0.35 G) / (1 + G) = 0.5 V keeps the input at 0.35 V and the output at 0.8 V
.param code=1 gain=2 g1_on=0 g0_on=1
.param vref_code=0.5
.param vout_low=0.3 vout_high=1.3 vout_step=0.5
