* loop: loop gain at the code with vout at its centre by double injection at the op-amp output,
* and the runs that solve the Miller stage's elements
.include spice/ota.spice
.include build/spice/shadows.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre} ac 0
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

* vx is the op-amp side and vy the load side of the break
xota vdd 0 vref inn ibias pd vx vbp vbpa vbpb ota
vinj vy vx dc 0 ac 0
iinj 0 vx dc 0 ac 0
xnet vin inn vy g1 g0 vdd 0 vbp vbpa vbpb gain_net
cload vy 0 10p

* Labelled nets of the Miller stage. Only these names need to follow the netlist.
ev1 n_v1 0 xota.xcore.v1 0 1
evc n_vc 0 xota.xcore.vc 0 1
iv1 0 xota.xcore.v1 dc 0 ac 0

* a copy of the Miller capacitor, measured on its own
vcc ncc 0 dc 0 ac 1
xcc ncc 0 shadow_cc

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(vy) i(vinj) v(inn) v(n_v1) v(n_vc) i(vcc)

* files keep the driver's name for the centre, 0v8, at every code
op
let level_0v8 = v(vy)
echo "vout_0v8_v = $&level_0v8"
alter vinj acmag = 1
ac dec 40 10 1e9
wrdata loop_0v8_v.txt v(vx) v(vy)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1e9
wrdata loop_0v8_i.txt i(vinj) v(vx) v(n_v1) v(n_vc)
alter iinj acmag = 0
alter iv1 acmag = 1
ac dec 40 10 1e9
wrdata loop_0v8_n.txt v(vx) v(inn) v(n_v1) v(n_vc) i(vcc)
alter iv1 acmag = 0
alter vsig acmag = 1
ac dec 40 10 1e9
wrdata loop_0v8_s.txt v(vx) v(inn) v(n_v1) v(n_vc)
.endc
.end
