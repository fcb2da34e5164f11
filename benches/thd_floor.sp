* thd_floor: the THD bench's stimulus, tolerances and sampling on a linear stand-in
* Run once outside sign-off (make thd-floor) to show the numerical floor of the measure.

vsig sig 0 dc 0.35 sin(0.35 0.25 10k)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5

* linear -2 stage with a 4 MHz closed-loop pole into 10 pF
eamp amp 0 vin refsrc -2
ramp amp vout 4k
cload vout 0 10p

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 10n 400u 0 10n
linearize v(vout)
wrdata thd.txt v(vout)
.endc
.end
