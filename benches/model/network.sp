* network: resistance and capacitance of the gain resistors, the cell alone
.include spice/driver.spice

* every terminal held by a source at the input common mode
vvin vin 0 dc 0.5 ac 0
vvinn inn 0 dc 0.5 ac 0
vvout vout 0 dc 0.5 ac 0

* the decoder's supply; code 01, gain -2: g1 on vss, g0 on vdd
vdd vdd 0 {vdd}
xnet vin inn vout 0 vdd vdd 0 gain_net

.control
set wr_singlescale
set wr_vecnames
save i(vvin) i(vvinn) i(vvout)

* Rin and Rf from the slope of the current, 10 mV either side
dc vvin 0.49 0.51 0.01
wrdata network_rin.txt i(vvin) i(vvinn) i(vvout)
dc vvout 0.49 0.51 0.01
wrdata network_rf.txt i(vvin) i(vvinn) i(vvout)

* two-port admittances, driving vout and then inn; the fits read them at 1 MHz
alter vvout acmag = 1
ac dec 10 100k 10meg
wrdata network_out.txt i(vvin) i(vvinn) i(vvout)
alter vvout acmag = 0
alter vvinn acmag = 1
ac dec 10 100k 10meg
wrdata network_inn.txt i(vvin) i(vvinn) i(vvout)
.endc
.end
