* stages: DC laws of the pair and of the second stage, each with v1 held
.include spice/ota.spice

* tight tolerances: at the defaults the pair's current into v1 steps by up to 1 pA between
* points (abstol), above the 0.1 pA that its near fit is held to
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vg1 g1 0 dc {g1_on*vdd}
vg0 g0 0 dc {g0_on*vdd}
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

* v1 and the inverting input sit where the driver's loop puts them (v1_ref, inn_ref)
vcentre centre 0 dc {inn_ref}
vid amp_inn centre dc 0
xota vdd 0 vref amp_inn ibias pd vout vbp vbpa vbpb ota
vhold held 0 dc {v1_ref}
vu xota.xcore.v1 held dc 0

* the output loaded by the string to the input's DC level, as in the driver at the code
vprobe vout load dc 0
vfar far 0 dc {vin_centre}
.csparam vin_centre={vin_centre}
rfar far res_vin 100
xnet res_vin res_inn load g1 g0 vdd 0 vbp vbpa vbpb gain_net
* pins the output for the pull-up run only
vpin pinned 0 dc {vout_centre}
rpin load pinned 1e12

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vu) i(vprobe)

* second stage: the first run has the far end at the input's DC level, the others move
* it either side so that the law covers the closed loop's load and its 100 kHz current
let run = 0
foreach far 0 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.4 0.5 0.6
  let level = vin_centre + $far
  alter vfar dc = $&level
  dc vu -15m 15m 0.1m
  wrdata stages_out_{$&run}.txt v(vout) i(vprobe)
  let run = run + 1
end
echo "output_runs = $&run"
alter vfar dc = $&vin_centre

* first stage: current into the held v1 against the differential input, near and wide
dc vid -10m 10m 0.1m
wrdata stages_pair_near.txt i(vu)
* The wide sweep reaches 0.8 V either side of the centre: M2's side levels off only slowly as
* its drain runs out of headroom, and code 11's doubled tail needs the wider input to level off
* on M1's side (ff_hot).
dc vid -0.8 0.8 2m
wrdata stages_pair_wide.txt i(vu)
* and against v1 with the input at its centre
dc vu -15m 15m 0.25m
wrdata stages_pair_v1.txt i(vu)

* M7 alone: v1 on vss keeps M6 off while the output is pinned
alter vhold dc = 0
alter rpin = 1e-3
dc vpin 0.1 1.5 0.01
wrdata stages_pull_up.txt v(vout) i(vprobe)
.endc
.end
