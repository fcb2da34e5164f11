* openloop: op-amp gain and unity-gain frequency, loaded by the resistors and 10 pF
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* The loop is closed for DC through 1 MH and opened for AC at the inverting input.
xota vdd 0 vref amp_inn ibias pd vout vbp vbpa vbpb ota
* code 01, gain -2: g1 on vss, g0 on vdd
xnet vin res_inn vout 0 vdd vdd 0 vbp vbpa vbpb gain_net
lbreak res_inn amp_inn 1e6
cinject amp_inn drive 1
vdrive drive 0 dc 0 ac 1
cload vout 0 10p

.control
save v(vout) v(amp_inn)
ac dec 40 1 1e9
let gain = db(v(vout)/v(amp_inn))
meas ac gain_1hz find gain at=1
meas ac ugb when gain=0
let ugb_mhz = ugb/1e6
let gain_db = gain_1hz
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
.endc
.end
