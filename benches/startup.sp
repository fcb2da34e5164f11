* startup: wake-up from power-down with the input at its centre
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
* pd released at 5 us with a 5 ns edge
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

.options reltol=1e-5 vntol=1e-8

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(pd)
tran 2n 35u 0 5n
wrdata startup.txt v(vout) v(pd)
.endc
.end
