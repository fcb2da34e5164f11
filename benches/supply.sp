* supply: supply current with the input at its centre, bias input included
.include spice/driver.spice

vdd vdd 0 {vdd}
* the bias current is drawn from vdd, so i(vdd) holds it too
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

.control
save i(vdd) v(vout)
tran 10n 20u
meas tran supply_avg avg i(vdd) from=15u to=20u
meas tran vout_end avg v(vout) from=15u to=20u
let idd_ua = -supply_avg*1e6

* a driver that is not working gives no figure
if abs(vout_end - 0.8) < 0.05
  echo "idd_ua = $&idd_ua"
else
  echo "vout sits at $&vout_end V instead of 0.8 V: no supply figure"
end
.endc
.end
