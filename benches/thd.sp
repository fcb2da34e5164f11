* thd: coherent 10 kHz sine at 1 Vpp out
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35 sin(0.35 0.25 10k)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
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
