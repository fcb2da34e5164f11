* miller: the Miller capacitor, M6's gate-drain coupling and Mz in place, v1, vc and vout held
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0
vrefsrc refsrc 0 dc {vref_code}
rref refsrc vref 1k

* every node at the level that the driver's loop gives it (v1_ref, inn_ref, vout_ref)
vinn amp_inn 0 dc {inn_ref}
xota vdd 0 vref amp_inn ibias pd vout vbp vbpa vbpb ota

* the code's tail units, gated as gain_net's decoder gates them: set A from code 01 up, set B at code 11
rtaila vbpa vbp {code == 0 ? 1e12 : 1}
rtailapark vbpa vdd {code == 0 ? 1 : 1e12}
rtailb vbpb vbp {code == 3 ? 1 : 1e12}
rtailbpark vbpb vdd {code == 3 ? 1e12 : 1}
vv1 xota.xcore.v1 held1 dc 0 ac 0
vheld1 held1 0 dc {v1_ref}
vvc xota.xcore.vc heldc dc 0 ac 0
vheldc heldc 0 dc {v1_ref}
vvout vout 0 dc {vout_ref} ac 0

.control
set wr_singlescale
set wr_vecnames
save i(vv1) i(vvc) i(vvout)

* each node driven in turn, the others held
alter vvc acmag = 1
ac dec 10 100k 10meg
wrdata miller_vc.txt i(vv1) i(vvc) i(vvout)
alter vvc acmag = 0
alter vv1 acmag = 1
ac dec 10 100k 10meg
wrdata miller_v1.txt i(vv1) i(vvc) i(vvout)
alter vv1 acmag = 0
alter vvout acmag = 1
ac dec 10 100k 10meg
wrdata miller_vout.txt i(vv1) i(vvc) i(vvout)

* Mz: the current from v1 to vc against vc, at v1 levels about v1_ref
setplot const
let run = 0
foreach step -0.015 -0.01 -0.005 0 0.005 0.01 0.015
  alter vv1 dc = $step
  dc vvc -0.025 0.025 0.0005
  wrdata miller_mz_{$&run}.txt i(vvc)
  echo "mz_{$&run}_v = $step"
  let run = run + 1
end
echo "mz_runs = $&run"
alter vv1 dc = 0

* M6's gate-drain coupling against the output level, read at 100 kHz
setplot const
let run = 0
alter vvout acmag = 1
foreach level 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.35 1.4
  alter vvout dc = $level
  ac lin 3 100k 200k
  wrdata miller_level_{$&run}.txt i(vv1) i(vvout)
  echo "level_{$&run}_v = $level"
  let run = run + 1
end
echo "levels = $&run"
.endc
.end
