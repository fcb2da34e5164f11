* core_gain: open-loop gain of the amplifier core alone, loaded as in the driver
.include spice/core.spice

vdd vdd 0 {vdd}
vpd pd 0 dc 0

* vbp from a pfet diode of two source units, as in the bias cell
xmb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
ibias vbp 0 dc 10u

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* The loop is closed for DC through 1 MH and opened for AC at the inverting input.
* code 01's tail: units A on vbp, units B parked at vdd
xcore vdd 0 vref amp_inn vbp vbp vdd pd vout core
xrin res_inn vin 0 sky130_fd_pr__res_high_po_0p69 l=51.6
xrf1 mid vout 0 sky130_fd_pr__res_high_po_0p69 l=51.6
xrf2 res_inn mid 0 sky130_fd_pr__res_high_po_0p69 l=51.6
xcf res_inn vout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
lbreak res_inn amp_inn 1e6
cinject amp_inn drive 1
vdrive drive 0 dc 0 ac 1
cload vout 0 10p

.control
op
let vout_dc = v(vout)
save v(vout) v(amp_inn)
ac dec 40 1 1e9
let gain = db(v(vout)/v(amp_inn))
meas ac gain_1hz find gain at=1

* a core that is not biased at its working point gives no figure
if abs(op1.vout_dc - 0.8) < 0.05
  echo "gain_db = $&gain_1hz"
else
  echo "vout sits at $&op1.vout_dc V instead of 0.8 V: no gain figure"
end
.endc
.end
