* loop: loop gain at three output levels of the code's swing, by double injection at the op-amp output,
* and the compensation zero against p2 at the loop crossover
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

* input levels for the ends of the swing
.csparam vin_low={vref_code - (vout_low - vref_code)/gain}
.csparam vin_high={vref_code - (vout_high - vref_code)/gain}
.csparam vin_centre={vin_centre}
.csparam vout_low={vout_low}
.csparam vout_centre={vout_centre}
.csparam vout_high={vout_high}

.control
set wr_singlescale
set wr_vecnames
save v(vx) v(vy) i(vinj) v(inn) v(n_v1) v(n_vc) i(vcc)

* A level that the driver misses writes no tables, so its figures are missing.
let index = 0
foreach level low mid high
  if index = 0
    alter vsig dc = $&vin_low
    let wanted = vout_low
  end
  if index = 1
    alter vsig dc = $&vin_centre
    let wanted = vout_centre
  end
  if index = 2
    alter vsig dc = $&vin_high
    let wanted = vout_high
  end
  op
  let level_v = v(vy)
  if abs(level_v - wanted) < 0.05
    alter vinj acmag = 1
    ac dec 40 10 1e9
    wrdata loop_{$level}_v.txt v(vx) v(vy)
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 10 1e9
    wrdata loop_{$level}_i.txt i(vinj) v(vx) v(n_v1) v(n_vc)
    alter iinj acmag = 0
    alter iv1 acmag = 1
    ac dec 40 10 1e9
    wrdata loop_{$level}_n.txt v(vx) v(inn) v(n_v1) v(n_vc) i(vcc)
    alter iv1 acmag = 0
    alter vsig acmag = 1
    ac dec 40 10 1e9
    wrdata loop_{$level}_s.txt v(vx) v(inn) v(n_v1) v(n_vc)
    alter vsig acmag = 0
  else
    echo "vout sits at $&level_v V instead of $&wanted V: no loop gain at this level"
  end
  let index = index + 1
end
.endc
.end
