* gain_error: closed-loop gain from the vin pin, by two DC points at the ends of the code's swing
.include spice/driver.spice

vdd vdd 0 {vdd}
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

.csparam vin_low={vref_code - (vout_low - vref_code)/gain}
.csparam vin_high={vref_code - (vout_high - vref_code)/gain}
.csparam gain={gain}

.control
alter vsig dc = $&vin_low
op
let point = v(vin)
set vin_a = "$&point"
let point = v(vout)
set vout_a = "$&point"

alter vsig dc = $&vin_high
op
let point = v(vin)
set vin_b = "$&point"
let point = v(vout)
set vout_b = "$&point"

* The figure is printed even from a driver that misses its levels: it then fails its row.
let measured = -($vout_b - $vout_a)/($vin_b - $vin_a)
let gain_error_pct = (measured/gain - 1)*100
echo "gain_error_pct = $&gain_error_pct"
echo "vout_low_v = $vout_a"
echo "vout_high_v = $vout_b"
.endc
.end
