* biasline: the vbp line's admittance and M7's transconductance, then the output's kick on vbp
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre} ac 0
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xota vdd 0 vref inn ibias pd vout vbp vbpa vbpb ota
xnet vin inn vout g1 g0 vdd 0 vbp vbpa vbpb gain_net
cload vout 0 10p

* 1 F holds vout and v1 for AC and leaves their DC levels to the loop
vhold vout held 0
chold held 0 1
chold1 xota.xcore.v1 0 1
ibp 0 vbp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(vbp) i(vhold) v(vout)

* current into vbp, vout and v1 held
alter ibp acmag = 1
ac dec 10 100k 10meg
wrdata biasline_held.txt v(vbp) i(vhold)

* the driver's own loop, driven at its input
alter chold = 1e-18
alter chold1 = 1e-18
alter ibp acmag = 0
alter vsig acmag = 1
ac dec 10 100k 10meg
wrdata biasline_loop.txt v(vbp) v(vout)
.endc
.end
