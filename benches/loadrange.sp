* loadrange: phase margin of the -2 loop at vout = 0.8 V against the capacitance on vout
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* vx is the op-amp side and vy the load side of the break
xota vdd 0 vref inn ibias pd vx vbp vbpa vbpb ota
vinj vy vx dc 0 ac 0
iinj 0 vx dc 0 ac 0
* code 01, gain -2: g1 on vss, g0 on vdd
xnet vin inn vy 0 vdd vdd 0 vbp vbpa vbpb gain_net
cload vy 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(vy) i(vinj)
op
let level = v(vy)
echo "vout_v = $&level"
foreach load 0.5p 2p 5p 10p 20p 50p
  alter cload = $load
  alter vinj acmag = 1
  ac dec 40 10 1e9
  wrdata loadrange_{$load}_v.txt v(vx) v(vy)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10 1e9
  wrdata loadrange_{$load}_i.txt i(vinj) v(vx)
  alter iinj acmag = 0
end
.endc
.end
