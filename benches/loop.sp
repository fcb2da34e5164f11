* loop: loop gain of the -2 loop by double injection at the op-amp output,
* and the compensation zero against p2 at the loop crossover
.include spice/ota.spice
.include build/spice/shadows.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35 ac 0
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

* vout = 0.3 V
alter vsig dc = 0.6
op
let level_0v3 = v(vy)
echo "vout_0v3_v = $&level_0v3"
alter vinj acmag = 1
ac dec 40 10 1e9
wrdata loop_0v3_v.txt v(vx) v(vy)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1e9
wrdata loop_0v3_i.txt i(vinj) v(vx) v(n_v1) v(n_vc)
alter iinj acmag = 0
alter iv1 acmag = 1
ac dec 40 10 1e9
wrdata loop_0v3_n.txt v(vx) v(inn) v(n_v1) v(n_vc) i(vcc)
alter iv1 acmag = 0
alter vsig acmag = 1
ac dec 40 10 1e9
wrdata loop_0v3_s.txt v(vx) v(inn) v(n_v1) v(n_vc)
alter vsig acmag = 0

* vout = 0.8 V
alter vsig dc = 0.35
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
alter vsig acmag = 0

* vout = 1.3 V
alter vsig dc = 0.1
op
let level_1v3 = v(vy)
echo "vout_1v3_v = $&level_1v3"
alter vinj acmag = 1
ac dec 40 10 1e9
wrdata loop_1v3_v.txt v(vx) v(vy)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 1e9
wrdata loop_1v3_i.txt i(vinj) v(vx) v(n_v1) v(n_vc)
alter iinj acmag = 0
alter iv1 acmag = 1
ac dec 40 10 1e9
wrdata loop_1v3_n.txt v(vx) v(inn) v(n_v1) v(n_vc) i(vcc)
alter iv1 acmag = 0
alter vsig acmag = 1
ac dec 40 10 1e9
wrdata loop_1v3_s.txt v(vx) v(inn) v(n_v1) v(n_vc)
alter vsig acmag = 0
.endc
.end
