v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage: PMOS LVT input pair, NMOS mirror load} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=vbp}
C {opin.sym} -200 -80 0 0 {name=p6 lab=v1}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=tail}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=mirror}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=M5
W=50
L=2
nf=5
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
C {lab_pin.sym} 270 -70 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 230 -100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 270 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 270 -100 0 1 {name=l4 lab=vdd}
T {M5 five bias unit fingers, 25 uA tail} 190 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1
W=120
L=3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=tail}
T {M1 LVT with body on tail for 0.5 V common mode, L = 3 for gain} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M2
W=120
L=3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=l9 lab=v1}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 520 70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=tail}
T {M2 matches M1 finger for finger} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
W=60
L=4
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
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
T {M3 low current density keeps VGS low} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M4
W=60
L=4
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
C {lab_pin.sym} 520 270 0 1 {name=l17 lab=v1}
C {lab_pin.sym} 480 300 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 520 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l20 lab=vss}
T {M4 matches M3, long L for output resistance} 440 350 0 0 0.2 0.2 {}
