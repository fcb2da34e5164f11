* headroom: VDS - VDSAT of M5, M1, M2, M6, M7 and M12 at output levels 0.8, 0.3 and 1.3 V
.include spice/driver.spice
.include build/spice/shadows.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* vout 0.8, then 0.3, then 1.3 V, 10 us each
vsig sig 0 pwl(0 0.35 10u 0.35 10.005u 0.6 20u 0.6 20.005u 0.1 30u 0.1)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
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

.control
save v(n_vdd) v(n_tail) v(n_mir) v(n_v1) v(n_vout) v(n_vz)
save @m.xs5.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xs2.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xs6.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xs7.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xs12.xm12.msky130_fd_pr__pfet_01v8[vdsat]
tran 10n 30u

let m5 = (v(n_vdd) - v(n_tail) - @m.xs5.xm5.msky130_fd_pr__pfet_01v8[vdsat])*1000
let m1 = (v(n_tail) - v(n_mir) - @m.xs1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let m2 = (v(n_tail) - v(n_v1) - @m.xs2.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1000
let m6 = (v(n_vout) - @m.xs6.xm6.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m7 = (v(n_vdd) - v(n_vout) - @m.xs7.xm7.msky130_fd_pr__pfet_01v8[vdsat])*1000
let m12 = (v(n_vdd) - v(n_vz) - @m.xs12.xm12.msky130_fd_pr__pfet_01v8[vdsat])*1000

* the end of each 10 us level; a level the driver misses gives no figures
let level = 0
foreach at 9.9u 19.9u 29.9u
  * a failed measure keeps its old value, so each starts from one that fails its row
  let m5_at = -1e6
  let m1_at = -1e6
  let m2_at = -1e6
  let m6_at = -1e6
  let m7_at = -1e6
  let m12_at = -1e6
  let vout_at = -1
  meas tran m5_at find m5 at=$at
  meas tran m1_at find m1 at=$at
  meas tran m2_at find m2 at=$at
  meas tran m6_at find m6 at=$at
  meas tran m7_at find m7 at=$at
  meas tran m12_at find m12 at=$at
  meas tran vout_at find v(n_vout) at=$at
  let wanted = 0.8 - 0.5*(level eq 1) + 0.5*(level eq 2)
  if abs(vout_at - wanted) < 0.05
    echo "m5_mv = $&m5_at"
    echo "m1_mv = $&m1_at"
    echo "m2_mv = $&m2_at"
    echo "m6_mv = $&m6_at"
    echo "m7_mv = $&m7_at"
    echo "m12_mv = $&m12_at"
  else
    echo "vout sits at $&vout_at V instead of $&wanted V: no margins at this level"
  end
  let level = level + 1
end
.endc
.end
