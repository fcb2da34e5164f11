v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: pfet current source gate vbp from 10 uA into ibias} -120 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 100 0 1 {name=MB1
W=4
L=2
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
T {long L diode for matching} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB2
W=4
L=2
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
T {copy of MB1, 10 uA} 340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MB3
W=20
L=2
nf=2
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
T {two 10/2 unit fingers, 5 uA each} 140 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 1 {name=MP
W=1
L=0.15
nf=1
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
T {switch, pulls vbp to vdd} 540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN
W=1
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
T {switch, pulls ibias to vss} -160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MI2
W=1
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MI1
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
T {minimum inverter, pdb for MP} 360 360 0 0 0.2 0.2 {}
C {capa.sym} 400 60 0 0 {name=C1 m=1 value=30f footprint=1206 device="wire load estimate"}
T {wire load estimate} 420 80 0 0 0.2 0.2 {}
C {iopin.sym} 200 -180 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 180 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 40 0 0 {name=p3 lab=ibias}
C {ipin.sym} 100 375 0 0 {name=p4 lab=pd}
C {opin.sym} 600 0 0 0 {name=p5 lab=vbp}
C {lab_pin.sym} 120 100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=pd}
C {lab_pin.sym} 320 -100 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 520 -100 0 1 {name=l7 lab=pdb}
C {lab_pin.sym} 400 90 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 375 0 1 {name=l13 lab=pdb}
N -100 40 20 40 {lab=ibias}
N 20 40 120 40 {lab=ibias}
N 20 40 20 70 {lab=ibias}
N 120 40 120 70 {lab=ibias}
N 120 40 200 40 {lab=ibias}
N 200 40 200 100 {lab=ibias}
N 160 100 200 100 {lab=ibias}
N 200 100 280 100 {lab=ibias}
N 320 70 320 0 {lab=vbp}
N 320 0 320 -70 {lab=vbp}
N 280 -100 240 -100 {lab=vbp}
N 240 -100 240 0 {lab=vbp}
N 240 0 320 0 {lab=vbp}
N 320 0 400 0 {lab=vbp}
N 400 0 400 30 {lab=vbp}
N 400 0 480 0 {lab=vbp}
N 480 0 480 -70 {lab=vbp}
N 480 0 600 0 {lab=vbp}
N 200 -180 320 -180 {lab=vdd}
N 320 -180 480 -180 {lab=vdd}
N 320 -180 320 -130 {lab=vdd}
N 480 -180 480 -130 {lab=vdd}
N -100 180 20 180 {lab=vss}
N 20 180 120 180 {lab=vss}
N 120 180 320 180 {lab=vss}
N 20 130 20 180 {lab=vss}
N 120 130 120 180 {lab=vss}
N 320 130 320 180 {lab=vss}
N 100 375 240 375 {lab=pd}
N 240 375 240 300 {lab=pd}
N 240 300 280 300 {lab=pd}
N 240 375 240 450 {lab=pd}
N 240 450 280 450 {lab=pd}
N 320 330 320 375 {lab=pdb}
N 320 375 320 420 {lab=pdb}
N 320 375 420 375 {lab=pdb}
