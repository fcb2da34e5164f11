* noise: input-referred noise at the code, 10 Hz to 1 MHz, resistors included
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre} ac 1
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

.csparam vout_centre={vout_centre}

.control
set wr_singlescale
set wr_vecnames
* a driver that is not working gives no figure
op
let vout_op = v(vout)
if abs(vout_op - vout_centre) < 0.05
  noise v(vout) vsig dec 50 10 1e6
  setplot noise1
  wrdata noise_density.txt inoise_spectrum onoise_spectrum
  setplot noise2
  let in_uvrms = inoise_total*1e6
  let out_uvrms = onoise_total*1e6
  echo "in_uvrms = $&in_uvrms"
  echo "out_uvrms = $&out_uvrms"
else
  echo "vout sits at $&vout_op V instead of $&vout_centre V: no noise figure"
end
.endc
.end
