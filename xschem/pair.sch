v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage: PMOS LVT input pair, NMOS mirror load} -120 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M5
W=30
L=2
nf=3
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
T {tail units of the bias unit's 10/2 finger:
three always on, 15 uA at code 00} 180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=M5A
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
T {two more from code 01 up, 25 uA} 400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=M5B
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
T {five more at code 11 alone,
so gm1 follows the noise gain} 560 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M1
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
T {LVT, body on the common source (tail);
L = 3 for gain} -120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 1 {name=M2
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
T {matches M1 finger for finger} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 1 {name=M3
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
T {low current density keeps VGS low} -120 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M4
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
T {matches M3, long L for output resistance} 560 240 0 0 0.2 0.2 {}
C {iopin.sym} 320 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 640 0 0 1 {name=p3 lab=inp}
C {ipin.sym} 0 0 0 0 {name=p4 lab=inn}
C {ipin.sym} 200 -200 0 0 {name=p5 lab=vbp}
C {ipin.sym} 380 -200 0 0 {name=p9 lab=vbpa}
C {ipin.sym} 520 -200 0 0 {name=p10 lab=vbpb}
C {opin.sym} 640 100 0 0 {name=p6 lab=v1}
C {iopin.sym} 640 -100 0 0 {name=p7 lab=tail}
C {iopin.sym} 0 100 0 1 {name=p8 lab=mirror}
C {lab_pin.sym} 320 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 460 -200 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 600 -200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 120 200 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l5 lab=vss}
N 320 -300 320 -230 {lab=vdd}
N 200 -200 280 -200 {lab=vbp}
N 320 -170 320 -100 {lab=tail}
N 120 -100 320 -100 {lab=tail}
N 320 -100 460 -100 {lab=tail}
N 460 -100 520 -100 {lab=tail}
N 520 -100 600 -100 {lab=tail}
N 600 -100 640 -100 {lab=tail}
N 460 -170 460 -100 {lab=tail}
N 600 -170 600 -100 {lab=tail}
N 320 -300 460 -300 {lab=vdd}
N 460 -300 600 -300 {lab=vdd}
N 460 -300 460 -230 {lab=vdd}
N 600 -300 600 -230 {lab=vdd}
N 380 -200 420 -200 {lab=vbpa}
N 520 -200 560 -200 {lab=vbpb}
N 120 -100 120 -30 {lab=tail}
N 520 -100 520 -30 {lab=tail}
N 0 0 80 0 {lab=inn}
N 560 0 640 0 {lab=inp}
N 120 30 120 100 {lab=mirror}
N 120 100 120 170 {lab=mirror}
N 0 100 120 100 {lab=mirror}
N 120 100 160 100 {lab=mirror}
N 160 100 160 200 {lab=mirror}
N 160 200 480 200 {lab=mirror}
N 520 30 520 100 {lab=v1}
N 520 100 520 170 {lab=v1}
N 520 100 640 100 {lab=v1}
N 120 230 120 300 {lab=vss}
N 520 230 520 300 {lab=vss}
N 0 300 120 300 {lab=vss}
N 120 300 520 300 {lab=vss}
