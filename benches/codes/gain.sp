* gain: op-amp open-loop DC gain at the code's common mode, loaded by the gain network and 10 pF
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

* The loop is closed for DC through 1 MH and opened for AC at the inverting input.
xota vdd 0 vref amp_inn ibias pd vout vbp vbpa vbpb ota
xnet vin net_inn vout g1 g0 vdd 0 vbp vbpa vbpb gain_net
lbreak net_inn amp_inn 1e6
cinject amp_inn drive 1
vdrive drive 0 dc 0 ac 1
cload vout 0 10p

.csparam vout_centre={vout_centre}

.control
op
let vout_dc = v(vout)
save v(vout) v(amp_inn)
ac dec 10 1 100
let gain = db(v(vout)/v(amp_inn))
meas ac gain_1hz find gain at=1

* an op-amp that is not at its working point gives no figure
if abs(op1.vout_dc - vout_centre) < 0.05
  echo "gain_db = $&gain_1hz"
else
  echo "vout sits at $&op1.vout_dc V instead of $&vout_centre V: no gain figure"
end
.endc
.end
