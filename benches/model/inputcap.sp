* inputcap: capacitance into the op-amp's inverting input, loop closed for DC only, and the
* operating point at which the other block runs hold v1, inn and vout
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre}
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

* the open-loop bench's break: 1 MH closes the loop for DC, the input is driven for AC
xota vdd 0 vref amp_inn ibias pd vout vbp vbpa vbpb ota
xnet vin res_inn vout g1 g0 vdd 0 vbp vbpa vbpb gain_net
lbreak res_inn amp_inn 1e6
cinject amp_inn drive 1
vdrive drive 0 dc 0 ac 1
cload vout 0 10p

.control
set wr_singlescale
set wr_vecnames
op
let v1_ref = v(xota.xcore.v1)
let inn_ref = v(amp_inn)
let vout_ref = v(vout)
echo "v1_ref = $&v1_ref"
echo "inn_ref = $&inn_ref"
echo "vout_ref = $&vout_ref"
save i(vdrive) v(amp_inn) i(lbreak)
ac dec 10 100k 10meg
wrdata inputcap.txt i(vdrive) v(amp_inn) i(lbreak)
.endc
.end
