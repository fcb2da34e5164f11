v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: common-source second stage} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=v1}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=pd}
C {opin.sym} -200 -80 0 0 {name=p6 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M7
W=300
L=2
nf=30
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
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
T {M7 thirty unit fingers, 150 uA load, L = 2 for output resistance} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6
W=240
L=0.75
nf=30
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
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=vout}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=v1}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {M6 thirty 8 um fingers, short L for low v1 capacitance, wide to keep v1 low} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS
W=0.42
L=0.15
nf=1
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
C {lab_pin.sym} 420 270 0 1 {name=l9 lab=v1}
C {lab_pin.sym} 380 300 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 420 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l12 lab=vss}
T {MS minimum switch, v1 to vss in power-down} 340 350 0 0 0.2 0.2 {}
