* headroom: VDS - VDSAT of M5, M1, M2, M6, M7 and M12 at the lowest, middle and highest output of the code
.include spice/driver.spice
.include build/spice/shadows.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}

vsig sig 0 dc {vin_centre}
rsig sig vin 100
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

xdut vdd 0 vin vref ibias pd g1 g0 vout driver
cload vout 0 10p

* Labelled nets of the devices. Only these names need to follow the netlist.
evbp  n_vbp  0 xdut.vbp 0 1
etail n_tail 0 xdut.xota.xcore.tail 0 1
emir  n_mir  0 xdut.xota.xcore.mirror 0 1
einn  n_inn  0 xdut.inn 0 1
ev1   n_v1   0 xdut.xota.xcore.v1 0 1
evz   n_vz   0 xdut.xota.xcore.vz 0 1
evdd  n_vdd  0 vdd 0 1
evout n_vout 0 vout 0 1
evref n_vref 0 vref 0 1

* Shadow copies of each device, biased from those nets, give VDSAT without
* reading a device inside the amplifier.
xs5  n_tail n_vbp  n_vdd  n_vdd  shadow_m5
xs1  n_mir  n_inn  n_tail n_tail shadow_m1
xs2  n_v1   n_vref n_tail n_tail shadow_m2
xs6  n_vout n_v1   0      0      shadow_m6
xs7  n_vout n_vbp  n_vdd  n_vdd  shadow_m7
xs12 n_vz   n_vbp  n_vdd  n_vdd  shadow_m12

* input levels for the ends of the swing
.csparam vin_low={vref_code - (vout_low - vref_code)/gain}
.csparam vin_high={vref_code - (vout_high - vref_code)/gain}
.csparam vin_centre={vin_centre}
.csparam vout_low={vout_low}
.csparam vout_centre={vout_centre}
.csparam vout_high={vout_high}

.control
* one operating point a level; a level the driver misses gives no figures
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
  let m5 = (v(n_vdd) - v(n_tail) - @m.xs5.xm5.msky130_fd_pr__pfet_01v8[vdsat])*1000
  let m1 = (v(n_tail) - v(n_mir) - @m.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
  let m2 = (v(n_tail) - v(n_v1) - @m.xs2.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
  let m6 = (v(n_vout) - @m.xs6.xm6.msky130_fd_pr__nfet_01v8[vdsat])*1000
  let m7 = (v(n_vdd) - v(n_vout) - @m.xs7.xm7.msky130_fd_pr__pfet_01v8[vdsat])*1000
  let m12 = (v(n_vdd) - v(n_vz) - @m.xs12.xm12.msky130_fd_pr__pfet_01v8[vdsat])*1000
  let level_v = v(n_vout)
  if abs(level_v - wanted) < 0.05
    echo "m5_mv = $&m5"
    echo "m1_mv = $&m1"
    echo "m2_mv = $&m2"
    echo "m6_mv = $&m6"
    echo "m7_mv = $&m7"
    echo "m12_mv = $&m12"
  else
    echo "vout sits at $&level_v V instead of $&wanted V: no margins at this level"
  end
  let index = index + 1
end
.endc
.end
