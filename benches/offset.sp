* offset: op-amp input offset, v(inn) - v(vref) with the loop closed
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd vout driver
cload vout 0 10p

.control
save v(xdut.inn) v(vref)
tran 10n 20u
meas tran inn_end avg v(xdut.inn) from=18u to=20u
meas tran vref_end avg v(vref) from=18u to=20u
let vos_mv = (inn_end - vref_end)*1000
echo "vos_mv = $&vos_mv"
.endc
.end
