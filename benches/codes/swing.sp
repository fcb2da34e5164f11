* swing: the code's full swing at 10 kHz, for the transfer error from the pins and the THD
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre} sin({vin_centre} {(vout_high - vout_low)/(2*gain)} 10k)
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

* The default tolerances leave errors near -54 dBc; these reach -110 dBc on a linear circuit.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.csparam vin_low={vref_code - (vout_low - vref_code)/gain}
.csparam vin_high={vref_code - (vout_high - vref_code)/gain}
.csparam vin_centre={vin_centre}
.csparam amplitude={(vout_high - vout_low)/(2*gain)}

.control
set wr_singlescale
set wr_vecnames

* The source's 100 ohm and the input resistance divide the sine, by over 1 % at code 11.
* Two DC points give the division, and the amplitude is raised to give the code's swing at the pin.
alter vsig dc = $&vin_low
op
let point = v(vin)
set vin_a = "$&point"
alter vsig dc = $&vin_high
op
let point = v(vin)
set vin_b = "$&point"
let amplitude_pin = amplitude*($&vin_low - $&vin_high)/($vin_a - $vin_b)
alter vsig dc = $&vin_centre
alter @vsig[sin] = [ $&vin_centre $&amplitude_pin 10k ]
echo "source_amplitude_v = $&amplitude_pin"

save v(vout) v(vin) v(vref)
tran 10n 400u 0 10n
linearize v(vout) v(vin) v(vref)
wrdata swing.txt v(vout) v(vin) v(vref)
.endc
.end
