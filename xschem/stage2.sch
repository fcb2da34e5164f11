v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: common-source second stage} -120 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M7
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
T {thirty bias unit fingers, 150 uA load,
L = 2 for output resistance} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6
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
T {thirty 8 um fingers at the mirror's W/L density,
short L for low v1 capacitance} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MS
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
T {minimum switch, v1 to vss in power-down} -120 240 0 0 0.2 0.2 {}
C {iopin.sym} 320 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 280 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 100 0 0 {name=p3 lab=v1}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=vbp}
C {ipin.sym} 0 200 0 0 {name=p5 lab=pd}
C {opin.sym} 480 0 0 0 {name=p6 lab=vout}
C {lab_pin.sym} 320 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=vss}
N 0 -100 280 -100 {lab=vbp}
N 320 -180 320 -130 {lab=vdd}
N 320 -70 320 0 {lab=vout}
N 320 0 320 70 {lab=vout}
N 320 0 480 0 {lab=vout}
N 0 100 120 100 {lab=v1}
N 120 100 280 100 {lab=v1}
N 120 100 120 170 {lab=v1}
N 0 200 80 200 {lab=pd}
N 320 130 320 280 {lab=vss}
N 120 230 120 280 {lab=vss}
N 0 280 120 280 {lab=vss}
N 120 280 320 280 {lab=vss}
