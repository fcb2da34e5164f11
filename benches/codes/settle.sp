* settle: output steps of the code's size to both ends of its swing
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

* vout at the code's centre, up one step, back, down one step, back: 4 us a step, 5 ns edges
.param vin_up={vin_centre - vout_step/gain} vin_down={vin_centre + vout_step/gain}
vsig sig 0 pwl(0 {vin_centre} 4u {vin_centre} 4.005u {vin_up} 8u {vin_up} 8.005u {vin_centre}
+ 12u {vin_centre} 12.005u {vin_down} 16u {vin_down} 16.005u {vin_centre} 20u {vin_centre})
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

.csparam gain={gain}

* The band needs tolerances well under the default reltol. Gear integration, because the
* trapezoidal rule once lost its timestep on a step's corner at code 11 (with a simpler
* decoder); on gain_net the two agree within 0.3 ns.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sig) v(vin) v(vref)
tran 1n 20u 0 2n
* the output that the pins ask for
let ideal = (1 + gain)*v(vref) - gain*v(vin)
wrdata settle.txt v(vout) v(sig) ideal
.endc
.end
