* supply: supply current at the code with the input at its centre, bias input included
.include spice/driver.spice

vdd vdd 0 {vdd}
* the bias current is drawn from vdd, so i(vdd) holds it too
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre}
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

.csparam vout_centre={vout_centre}

.control
save i(vdd) v(vout)
tran 10n 20u
meas tran supply_avg avg i(vdd) from=15u to=20u
meas tran vout_end avg v(vout) from=15u to=20u
let idd_ua = -supply_avg*1e6

* a driver that is not working gives no figure
if abs(vout_end - vout_centre) < 0.05
  echo "idd_ua = $&idd_ua"
else
  echo "vout sits at $&vout_end V instead of $&vout_centre V: no supply figure"
end
.endc
.end
