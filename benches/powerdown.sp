* powerdown: vdd current of the driver with pd high, the bias input fed apart
.include spice/driver.spice

vdd vdd 0 {vdd}
* The bias current comes from its own supply, so i(vdd) holds the driver's current alone.
vbiassup biassup 0 {vdd}
ibias biassup ibias dc 10u
vpd pd 0 dc {vdd}

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

.control
save i(vdd) i(vbiassup) v(vout) v(vin)
tran 10n 20u
meas tran supply_avg avg i(vdd) from=15u to=20u
meas tran bias_avg avg i(vbiassup) from=15u to=20u
meas tran vout_end avg v(vout) from=15u to=20u
meas tran vin_end avg v(vin) from=15u to=20u
let idd_pd_ua = -supply_avg*1e6
let ibias_pd_ua = -bias_avg*1e6

* powered down, vout follows vin through the resistors; otherwise no figure
if abs(vout_end - vin_end) < 0.01
  echo "idd_pd_ua = $&idd_pd_ua"
  echo "ibias_pd_ua = $&ibias_pd_ua"
else
  echo "vout sits at $&vout_end V, not at vin ($&vin_end V): the driver is not powered down"
end
.endc
.end
