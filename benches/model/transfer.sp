* transfer: op-amp input against output with the driver's loop closed, DC sweep of the input
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

xota vdd 0 vref inn ibias pd vout ota
xres vin inn vout 0 gain_res
cload vout 0 10p

* The default reltol leaves 20 to 30 nV of scatter on v(inn); these leave a few pV.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(inn) v(vref)
* vout 1.46 down to 0.14 V in 4 mV steps
dc vsig 0.02 0.68 0.002
wrdata transfer.txt v(vout) v(inn) v(vref)
.endc
.end
