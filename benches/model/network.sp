* network: the gain network alone at the code, its string, switch and capacitors
.include spice/driver.spice

* every port held at the code's quiescent level, where the switch carries no DC current
vvin vin 0 dc {vin_centre} ac 0
vvinn inn 0 dc {vref_code} ac 0
vvout vout 0 dc {vout_centre} ac 0
vdd vdd 0 {vdd}
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}
xnet vin inn vout g1 g0 vdd 0 vbp vbpa vbpb gain_net
* the tail gates only load vbp, which the network's currents never see
vvbp vbp 0 dc {vdd - 0.8}

.csparam inn_low={vref_code - 0.001}
.csparam inn_high={vref_code + 0.001}
.csparam vin_low={vin_centre - 0.001}
.csparam vin_high={vin_centre + 0.001}
.csparam vout_low={vout_centre - 0.001}
.csparam vout_high={vout_centre + 0.001}

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)

* The segments and the switch from the slopes of their currents, each port 1 mV either side. The
* switch's resistance moves by some 6 % in 10 mV at ss_cold, so a wider chord misses its slope.
dc vvin $&vin_low $&vin_high 0.001
wrdata network_dc_vin.txt v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)
dc vvinn $&inn_low $&inn_high 0.001
wrdata network_dc_inn.txt v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)
dc vvout $&vout_low $&vout_high 0.001
wrdata network_dc_vout.txt v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)

* each port driven in turn, the others held; the fit reads the capacitances at 1 MHz
alter vvin acmag = 1
ac dec 10 100k 10meg
wrdata network_ac_vin.txt v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)
alter vvin acmag = 0
alter vvinn acmag = 1
ac dec 10 100k 10meg
wrdata network_ac_inn.txt v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)
alter vvinn acmag = 0
alter vvout acmag = 1
ac dec 10 100k 10meg
wrdata network_ac_vout.txt v(vin) v(inn) v(vout) i(vvin) i(vvinn) i(vvout) v(xnet.t11) v(xnet.t10) v(xnet.t01) v(xnet.t00)
.endc
.end
