* settle: 0.5 V output steps to both ends of the swing
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* vout 0.8 -> 1.3 -> 0.8 -> 0.3 -> 0.8 V, 4 us a step, 5 ns edges
vsig sig 0 pwl(0 0.35 4u 0.35 4.005u 0.1 8u 0.1 8.005u 0.35 12u 0.35 12.005u 0.6 16u 0.6 16.005u 0.35 20u 0.35)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

* The 250 uV band needs tolerances well under the default reltol.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(sig)
tran 1n 20u 0 2n
wrdata settle.txt v(vout) v(sig)
.endc
.end
