* gain_change: vout after the code steps from 00 to 11 and back, with vin and vref held
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* code 00 until 5 us, 11 until 10 us, then 00 again, with 5 ns edges on both pins
vg1 g1 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)
vg0 g0 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0)

* vin 50 mV under vref holds vout at 0.55 V at code 00 and 0.90 V at code 11. The 100 ohm
* source takes about 5 mV off code 11's level, so the measure reads the levels at the pins.
vsig sig 0 dc 0.45
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

* The band needs tolerances well under the default reltol. Gear integration, because the
* trapezoidal rule once lost its timestep on a step's corner at code 11 (with a simpler
* decoder); on gain_net the two agree within 0.3 ns.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(g0) v(vin) v(vref) v(xdut.inn)
tran 1n 15u 0 2n
wrdata gain_change.txt v(vout) v(g0) v(vin) v(vref) v(xdut.inn)
.endc
.end
