v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: pfet current source gate vbp from 10 uA into ibias} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=pd}
C {opin.sym} -200 -100 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB1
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
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {MB1 long L diode for matching} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MB2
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
C {lab_pin.sym} 270 70 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 230 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 270 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 270 100 0 1 {name=l8 lab=vss}
T {MB2 copy of MB1, 10 uA} 190 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MB3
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
C {lab_pin.sym} 520 130 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 520 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=vdd}
T {MB3 two 10/2 unit fingers, 5 uA each} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI2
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
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=pdb}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vdd}
T {MI2 minimum inverter} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MI1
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
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=pdb}
C {lab_pin.sym} -20 450 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=vss}
T {MI1 minimum inverter} -60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MP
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
C {lab_pin.sym} 270 330 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 230 300 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 270 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 270 300 0 1 {name=l24 lab=vdd}
T {MP switch, pulls vbp to vdd} 190 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN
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
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
T {MN switch, pulls ibias to vss} 440 350 0 0 0.2 0.2 {}
C {capa.sym} 750 100 0 0 {name=C1 m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 750 70 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 750 130 0 0 {name=l30 lab=vss}
T {C1 wire load estimate} 690 150 0 0 0.2 0.2 {}
