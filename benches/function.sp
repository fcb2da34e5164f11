* function: the -2 transfer at 1 Vpp and 10 kHz
.include spice/driver.spice

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* 10 kHz sine, 0.25 V peak at the input for 1 Vpp out
vsig sig 0 dc 0.35 sin(0.35 0.25 10k)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

.control
save v(vout) v(sig)
tran 20n 200u 0 20n

* peak error against vout = vref - 2 (vin - vref) over the second period
let error = abs(v(vout) - (1.5 - 2*v(sig)))
meas tran error_peak max error from=100u to=200u
meas tran vout_max max v(vout) from=100u to=200u
meas tran vout_min min v(vout) from=100u to=200u
let error_mv = error_peak*1000
let swing_v = vout_max - vout_min
echo "error_mv = $&error_mv"
echo "swing_v = $&swing_v"
.endc
.end
