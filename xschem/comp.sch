v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Miller compensation with replica-tracked nulling resistor} -200 -220 0 0 0.4 0.4 {}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=v1}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vout}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 -40 0 0 {name=p6 lab=vc}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vz}
C {iopin.sym} -200 0 0 0 {name=p8 lab=vr}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M12
W=40
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vz}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two units of two M7 fingers in M7's row, mirrored
about its centre, 20 uA into replica} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M10
W=12
L=1
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vz}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vz}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vr}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {diode, twelve of Mz's 1 um fingers at the replica's 20 uA:
narrow for a high overdrive, which M12 can still afford when slow and cold} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11
W=32
L=0.75
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vr}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vr}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {two units of two M6 fingers in M6's row, mirrored
about its centre, M6 density, vr = VGS6} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MZ
W=12
L=1
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=vc}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=vz}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=v1}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=vss}
T {triode, as many of M10's fingers, Rz*gm6 about 11 at vout = 0.8 V;
its high overdrive keeps Rz from following v1 over the swing} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CC model=cap_mim_m3_1 W=15.5 L=15.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l17 lab=vc}
C {lab_pin.sym} 800 230 0 0 {name=l18 lab=vout}
T {Miller cap, four equal 15.5 um units, about 2 pF, bottom plate on vout} 840 250 0 0 0.2 0.2 {}
