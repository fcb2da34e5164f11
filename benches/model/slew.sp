* slew: full-swing output steps of the driver into 10 pF at the code
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

* vout low -> high -> low, 2 us a level, 5 ns edges
.param vin_low={vref_code - (vout_low - vref_code)/gain}
.param vin_high={vref_code - (vout_high - vref_code)/gain}
vsig sig 0 pwl(0 {vin_low} 2u {vin_low} 2.005u {vin_high} 4u {vin_high} 4.005u {vin_low} 6u {vin_low})
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sig)
* Steps of 0.5 ns at most: the rates are read on that grid, as the model reads its own.
tran 0.5n 6u 0 0.5n
wrdata slew.txt v(vout) v(sig)
.endc
.end
