* thd: coherent 10 kHz sine at the code, the source's amplitude from the model bench (amplitude)
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre} sin({vin_centre} {amplitude} 10k)
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

* The default tolerances leave errors near -54 dBc; these reach -110 dBc on a linear circuit.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 400u 0 10n
linearize v(vout)
wrdata thd.txt v(vout)
.endc
.end
