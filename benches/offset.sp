* offset: op-amp input offset, v(inn) - v(vref) with the loop closed
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc {vin_centre}
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

* the code's pins and centres come from its settings file
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}
xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p
.csparam vout_centre={vout_centre}

.control
save v(xdut.inn) v(vref) v(vout)
tran 10n 20u
meas tran inn_end avg v(xdut.inn) from=18u to=20u
meas tran vref_end avg v(vref) from=18u to=20u
meas tran vout_end avg v(vout) from=18u to=20u
let vos_mv = (inn_end - vref_end)*1000

* a driver that is not working gives no figure
if abs(vout_end - vout_centre) < 0.05
  echo "vos_mv = $&vos_mv"
else
  echo "vout sits at $&vout_end V instead of $&vout_centre V: no offset figure"
end
.endc
.end
