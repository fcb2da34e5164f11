v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_tb: gain of -2 (code 01) into the 10 pF sampling capacitor, typical corner at 1.8 V} -200 -460 0 0 0.4 0.4 {}
T {Run make netlists first. Open, netlist and simulate from the project root, where xschem finds xschem/driver.sym:
xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc xschem/driver_tb.sch
xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o build/tb xschem/driver_tb.sch
ngspice build/tb/driver_tb.spice
The includes become absolute paths found from the folder of this schematic, so the netlist also runs from elsewhere.} -200 -400 0 0 0.25 0.25 {}
C {xschem/driver.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 600 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 600 100 0 1 {name=l2 lab=0}
C {lab_pin.sym} 480 -50 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 480 -30 0 0 {name=l4 lab=vref}
C {lab_pin.sym} 480 -10 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 480 10 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 480 30 0 0 {name=l24 lab=g1}
C {lab_pin.sym} 480 50 0 0 {name=l25 lab=g0}
C {lab_pin.sym} 720 0 0 1 {name=l7 lab=vout}
C {vsource.sym} -200 0 0 0 {name=VDD value=1.8}
C {lab_pin.sym} -200 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -200 30 0 0 {name=l9 lab=0}
C {isource.sym} -100 0 0 0 {name=IBIAS value=10u}
C {lab_pin.sym} -100 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l11 lab=ibias}
T {10 uA from vdd into ibias} -160 60 0 0 0.2 0.2 {}
C {vsource.sym} 0 0 0 0 {name=VPD value=0}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=0}
T {powered up} -30 60 0 0 0.2 0.2 {}
C {vsource.sym} 100 0 0 0 {name=VG1 value=0}
C {lab_pin.sym} 100 -30 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 100 30 0 0 {name=l27 lab=0}
C {vsource.sym} 200 0 0 0 {name=VG0 value=0}
C {lab_pin.sym} 200 -30 0 0 {name=l28 lab=g0}
C {lab_pin.sym} 200 30 0 0 {name=l29 lab=vdd}
T {code 01, gain -2: g1 on vss, g0 on vdd} 60 60 0 0 0.2 0.2 {}
C {vsource.sym} 100 200 0 0 {name=VSIG value="dc 0.35 sin(0.35 0.25 10k)"}
C {lab_pin.sym} 100 170 0 0 {name=l14 lab=sig}
C {lab_pin.sym} 100 230 0 0 {name=l15 lab=0}
C {res.sym} 200 200 0 0 {name=RSIG value=100 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l16 lab=sig}
C {lab_pin.sym} 200 230 0 0 {name=l17 lab=vin}
T {0.25 V peak in for 1 Vpp out} 60 260 0 0 0.2 0.2 {}
C {vsource.sym} 350 200 0 0 {name=VREF value=0.5}
C {lab_pin.sym} 350 170 0 0 {name=l18 lab=refsrc}
C {lab_pin.sym} 350 230 0 0 {name=l19 lab=0}
C {res.sym} 450 200 0 0 {name=RREF value=1k m=1}
C {lab_pin.sym} 450 170 0 0 {name=l20 lab=refsrc}
C {lab_pin.sym} 450 230 0 0 {name=l21 lab=vref}
C {capa.sym} 850 60 0 0 {name=CLOAD value=10p m=1}
C {lab_pin.sym} 850 30 0 0 {name=l22 lab=vout}
C {lab_pin.sym} 850 90 0 0 {name=l23 lab=0}
T {SAR sampling capacitor} 810 120 0 0 0.2 0.2 {}
C {code_shown.sym} -200 350 0 0 {name=MODELS
only_toplevel=true
format="tcleval( @value )"
value="
.lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include [file dirname [xschem get current_dirname]]/build/xschem/bias.spice
.include [file dirname [xschem get current_dirname]]/build/xschem/pair.spice
.include [file dirname [xschem get current_dirname]]/build/xschem/stage2.spice
.include [file dirname [xschem get current_dirname]]/build/xschem/comp.spice
.include [file dirname [xschem get current_dirname]]/build/xschem/gain_net.spice
.include [file dirname [xschem get current_dirname]]/spice/driver.spice
"}
C {code_shown.sym} 500 350 0 0 {name=NGSPICE
only_toplevel=true
value="
.control
set num_threads=1
save v(sig) v(vin) v(vout)
tran 20n 200u 0 20n
meas tran vout_max max v(vout) from=100u to=200u
meas tran vout_min min v(vout) from=100u to=200u
let vout_pp = vout_max - vout_min
let vout_mid = (vout_max + vout_min) / 2
echo vout_pp = $&vout_pp V
echo vout_mid = $&vout_mid V
plot v(vin) v(vout)
.endc
"}
