* slew: full-swing output steps of the driver into 10 pF
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* vout 0.3 -> 1.3 -> 0.3 V, 2 us a level, 5 ns edges
vsig sig 0 pwl(0 0.6 2u 0.6 2.005u 0.1 4u 0.1 4.005u 0.6 6u 0.6)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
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
