v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_net: tapped res_high_po string, Kelvin tap switches and their decoder, gain -G with G = 2^(2 g1 + g0)} -200 -760 0 0 0.4 0.4 {}
T {45 equal units from vin to vout. Each tap sits at 1/(1 + G) of the string, and the selected
switch joins it to inn, so it carries only the pair's gate current.} -200 -700 0 0 0.25 0.25 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} 720 -90 0 0 {name=p2 lab=inn}
C {iopin.sym} 1480 -240 0 0 {name=p3 lab=vout}
C {ipin.sym} 1760 -460 0 0 {name=p4 lab=g1}
C {ipin.sym} 1760 -180 0 0 {name=p5 lab=g0}
C {iopin.sym} -300 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -520 0 0 {name=p7 lab=vss}
N -300 -600 -240 -600 {lab=vin}
N -300 -560 -240 -560 {lab=vdd}
N -300 -520 -240 -520 {lab=vss}
C {lab_pin.sym} -240 -600 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -240 -560 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -240 -520 0 1 {name=l3 lab=vss}
T {string} -40 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -480 0 0 {name=RS1[4:0]
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -510 0 0 {name=l4 lab=vin,a1,a2,a3,a4}
C {lab_pin.sym} 0 -450 0 0 {name=l5 lab=a1,a2,a3,a4,t11}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=vss}
T {5 units, vin to t11} 40 -500 0 0 0.2 0.2 {}
T {each unit 5.73 x 27.86 um, 1.65 kOhm, so 45 make 74.3 kOhm;
the widest res_high_po halves each unit's mismatch,
which code 11's gain error needs} 40 -475 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -360 0 0 {name=RS2[3:0]
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -390 0 0 {name=l7 lab=t11,b1,b2,b3}
C {lab_pin.sym} 0 -330 0 0 {name=l8 lab=b1,b2,b3,t10}
C {lab_pin.sym} -20 -360 0 0 {name=l9 lab=vss}
T {4 units, t11 to t10} 40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -240 0 0 {name=RS3[5:0]
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -270 0 0 {name=l10 lab=t10,c1,c2,c3,c4,c5}
C {lab_pin.sym} 0 -210 0 0 {name=l11 lab=c1,c2,c3,c4,c5,t01}
C {lab_pin.sym} -20 -240 0 0 {name=l12 lab=vss}
T {6 units, t10 to t01} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -120 0 0 {name=RS4[6:0]
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -150 0 0 {name=l13 lab=t01,d1,d2,d3,d4,d5,d6}
C {lab_pin.sym} 0 -90 0 0 {name=l14 lab=d1,d2,d3,d4,d5,d6,d7}
C {lab_pin.sym} -20 -120 0 0 {name=l15 lab=vss}
T {7.5 units, t01 to t00} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -60 0 0 0 {name=RH4A
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 0 0 0 {name=RH4B
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -60 -30 0 -30 {lab=d7}
N 0 -30 60 -30 {lab=d7}
N -60 30 0 30 {lab=t00}
N 0 30 60 30 {lab=t00}
C {lab_pin.sym} 0 -30 0 0 {name=l16 lab=d7}
C {lab_pin.sym} 0 30 0 0 {name=l17 lab=t00}
C {lab_pin.sym} -80 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l19 lab=vss}
T {two units in parallel, the half unit;
ngspice ignored m on this kit cell} 100 -15 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 120 0 0 {name=RS5[21:0]
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l20 lab=t00,e1,e2,e3,e4,e5,e6,e7,e8,e9,e10,e11,e12,e13,e14,e15,e16,e17,e18,e19,e20,e21}
C {lab_pin.sym} 0 150 0 0 {name=l21 lab=e1,e2,e3,e4,e5,e6,e7,e8,e9,e10,e11,e12,e13,e14,e15,e16,e17,e18,e19,e20,e21,e22}
C {lab_pin.sym} -20 120 0 0 {name=l22 lab=vss}
T {22.5 units, t00 to vout} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -60 240 0 0 {name=RH5A
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 240 0 0 {name=RH5B
L=27.86
model=res_high_po_5p73
spiceprefix=X
mult=1}
N -60 210 0 210 {lab=e22}
N 0 210 60 210 {lab=e22}
N -60 270 0 270 {lab=vout}
N 0 270 60 270 {lab=vout}
C {lab_pin.sym} 0 210 0 0 {name=l23 lab=e22}
C {lab_pin.sym} 0 270 0 0 {name=l24 lab=vout}
C {lab_pin.sym} -80 240 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 40 240 0 0 {name=l26 lab=vss}
T {the half unit} 100 230 0 0 0.15 0.15 {}
T {tap switches} 340 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=MS11
W=4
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
N 420 -510 420 -530 {lab=t11}
N 420 -530 340 -530 {lab=t11}
N 380 -480 340 -480 {lab=s11}
N 420 -450 500 -450 {lab=inn}
C {lab_pin.sym} 340 -530 0 0 {name=l27 lab=t11}
C {lab_pin.sym} 340 -480 0 0 {name=l28 lab=s11}
C {lab_pin.sym} 420 -480 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -360 0 0 {name=MS10
W=4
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
N 420 -390 420 -410 {lab=t10}
N 420 -410 340 -410 {lab=t10}
N 380 -360 340 -360 {lab=s10}
N 420 -330 500 -330 {lab=inn}
C {lab_pin.sym} 340 -410 0 0 {name=l30 lab=t10}
C {lab_pin.sym} 340 -360 0 0 {name=l31 lab=s10}
C {lab_pin.sym} 420 -360 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=MS01
W=4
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
N 420 -270 420 -290 {lab=t01}
N 420 -290 340 -290 {lab=t01}
N 380 -240 340 -240 {lab=s01}
N 420 -210 500 -210 {lab=inn}
C {lab_pin.sym} 340 -290 0 0 {name=l33 lab=t01}
C {lab_pin.sym} 340 -240 0 0 {name=l34 lab=s01}
C {lab_pin.sym} 420 -240 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MS00
W=4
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
N 420 -150 420 -170 {lab=t00}
N 420 -170 340 -170 {lab=t00}
N 380 -120 340 -120 {lab=s00}
N 420 -90 500 -90 {lab=inn}
C {lab_pin.sym} 340 -170 0 0 {name=l36 lab=t00}
C {lab_pin.sym} 340 -120 0 0 {name=l37 lab=s00}
C {lab_pin.sym} 420 -120 0 1 {name=l38 lab=vss}
N 500 -450 500 -330 {lab=inn}
N 500 -330 500 -210 {lab=inn}
N 500 -210 500 -90 {lab=inn}
N 500 -90 640 -90 {lab=inn}
N 640 -90 720 -90 {lab=inn}
T {4/0.15 um: on, 0.2 to 0.8 kOhm, small next to
the 7 to 19 kOhm of string at a tap;
a few fF of drain each on inn} 520 -530 0 0 0.15 0.15 {}
C {capa.sym} 640 -60 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 640 -30 0 0 {name=l39 lab=vss}
T {wire load estimate} 660 -50 0 0 0.2 0.2 {}
T {lead capacitors, never switched} 760 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CL00 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 800 -330 800 -360 {lab=t00}
N 800 -270 800 -240 {lab=vout}
C {lab_pin.sym} 800 -360 0 0 {name=l40 lab=t00}
T {0.46 pF: code 00's lead, which needs
the most; the smallest that keeps its
phase margin 2 deg clear of its row,
since more leads code 01 too} 820 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CL01 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1000 -330 1000 -360 {lab=t01}
N 1000 -270 1000 -240 {lab=vout}
C {lab_pin.sym} 1000 -360 0 0 {name=l41 lab=t01}
T {34 fF: CL00 already
gives this tap 0.56
of its own lead} 1020 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CL10 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1200 -330 1200 -360 {lab=t10}
N 1200 -270 1200 -240 {lab=vout}
C {lab_pin.sym} 1200 -360 0 0 {name=l42 lab=t10}
T {34 fF, 0.39 of
CL00 reaches here} 1220 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=CL11 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1400 -330 1400 -360 {lab=t11}
N 1400 -270 1400 -240 {lab=vout}
C {lab_pin.sym} 1400 -360 0 0 {name=l43 lab=t11}
T {34 fF, 0.32 of
CL00 reaches here} 1420 -230 0 0 0.15 0.15 {}
N 800 -240 1000 -240 {lab=vout}
N 1000 -240 1200 -240 {lab=vout}
N 1200 -240 1400 -240 {lab=vout}
N 1400 -240 1480 -240 {lab=vout}
T {Bottom plates on vout, the driven side. Each capacitor leads every
tap, not only its own, so the selected tap sees the sum weighted by
the string. The lead offsets the pair's input capacitance on inn.} 760 -150 0 0 0.15 0.15 {}
T {decoder} 1760 -620 0 0 0.3 0.3 {}
T {every device 0.5 um long: the select lines are static,
and the long channel keeps leakage out of the
power-down current} 1760 -600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -520 0 0 {name=MI1P
W=0.84
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MI1N
W=0.42
L=0.5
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
N 1920 -490 1920 -460 {lab=g1b}
N 1920 -460 1920 -430 {lab=g1b}
N 1920 -460 2000 -460 {lab=g1b}
N 1880 -520 1840 -520 {lab=g1}
N 1840 -520 1840 -460 {lab=g1}
N 1840 -460 1840 -400 {lab=g1}
N 1840 -400 1880 -400 {lab=g1}
N 1760 -460 1840 -460 {lab=g1}
C {lab_pin.sym} 1920 -550 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1920 -520 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1920 -400 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1920 -370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2000 -460 0 1 {name=l48 lab=g1b}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -240 0 0 {name=MI0P
W=0.84
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=MI0N
W=0.42
L=0.5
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
N 1920 -210 1920 -180 {lab=g0b}
N 1920 -180 1920 -150 {lab=g0b}
N 1920 -180 2000 -180 {lab=g0b}
N 1880 -240 1840 -240 {lab=g0}
N 1840 -240 1840 -180 {lab=g0}
N 1840 -180 1840 -120 {lab=g0}
N 1840 -120 1880 -120 {lab=g0}
N 1760 -180 1840 -180 {lab=g0}
C {lab_pin.sym} 1920 -270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1920 -240 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1920 -120 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1920 -90 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2000 -180 0 1 {name=l53 lab=g0b}
T {s00 = NOR(g1, g0)} 2260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -520 0 0 {name=MP00A
W=1.68
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -440 0 0 {name=MP00B
W=1.68
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -340 0 0 {name=MN00A
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 -340 0 0 {name=MN00B
W=0.42
L=0.5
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
N 2320 -490 2320 -470 {lab=p00}
N 2320 -410 2320 -390 {lab=s00}
N 2320 -390 2320 -370 {lab=s00}
N 2320 -390 2520 -390 {lab=s00}
N 2520 -390 2520 -370 {lab=s00}
N 2520 -390 2580 -390 {lab=s00}
N 2320 -310 2320 -290 {lab=vss}
N 2320 -290 2520 -290 {lab=vss}
N 2520 -310 2520 -290 {lab=vss}
N 2280 -520 2240 -520 {lab=g1}
N 2280 -340 2240 -340 {lab=g1}
N 2280 -440 2240 -440 {lab=g0}
N 2480 -340 2440 -340 {lab=g0}
C {lab_pin.sym} 2320 -550 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2320 -520 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2320 -440 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2320 -340 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2520 -340 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2320 -290 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2240 -520 0 0 {name=l60 lab=g1}
C {lab_pin.sym} 2240 -340 0 0 {name=l61 lab=g1}
C {lab_pin.sym} 2240 -440 0 0 {name=l62 lab=g0}
C {lab_pin.sym} 2440 -340 0 0 {name=l63 lab=g0}
C {lab_pin.sym} 2580 -390 0 1 {name=l64 lab=s00}
T {series pfets twice as wide} 2340 -480 0 0 0.15 0.15 {}
T {s01 = NOR(g1, g0b)} 2660 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -520 0 0 {name=MP01A
W=1.68
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 -440 0 0 {name=MP01B
W=1.68
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 -340 0 0 {name=MN01A
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -340 0 0 {name=MN01B
W=0.42
L=0.5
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
N 2720 -490 2720 -470 {lab=p01}
N 2720 -410 2720 -390 {lab=s01}
N 2720 -390 2720 -370 {lab=s01}
N 2720 -390 2920 -390 {lab=s01}
N 2920 -390 2920 -370 {lab=s01}
N 2920 -390 2980 -390 {lab=s01}
N 2720 -310 2720 -290 {lab=vss}
N 2720 -290 2920 -290 {lab=vss}
N 2920 -310 2920 -290 {lab=vss}
N 2680 -520 2640 -520 {lab=g1}
N 2680 -340 2640 -340 {lab=g1}
N 2680 -440 2640 -440 {lab=g0b}
N 2880 -340 2840 -340 {lab=g0b}
C {lab_pin.sym} 2720 -550 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2720 -520 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2720 -440 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2720 -340 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2920 -340 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2720 -290 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2640 -520 0 0 {name=l71 lab=g1}
C {lab_pin.sym} 2640 -340 0 0 {name=l72 lab=g1}
C {lab_pin.sym} 2640 -440 0 0 {name=l73 lab=g0b}
C {lab_pin.sym} 2840 -340 0 0 {name=l74 lab=g0b}
C {lab_pin.sym} 2980 -390 0 1 {name=l75 lab=s01}
T {s10 = NOR(g1b, g0)} 3060 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -520 0 0 {name=MP10A
W=1.68
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 3100 -440 0 0 {name=MP10B
W=1.68
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3100 -340 0 0 {name=MN10A
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3300 -340 0 0 {name=MN10B
W=0.42
L=0.5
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
N 3120 -490 3120 -470 {lab=p10}
N 3120 -410 3120 -390 {lab=s10}
N 3120 -390 3120 -370 {lab=s10}
N 3120 -390 3320 -390 {lab=s10}
N 3320 -390 3320 -370 {lab=s10}
N 3320 -390 3380 -390 {lab=s10}
N 3120 -310 3120 -290 {lab=vss}
N 3120 -290 3320 -290 {lab=vss}
N 3320 -310 3320 -290 {lab=vss}
N 3080 -520 3040 -520 {lab=g1b}
N 3080 -340 3040 -340 {lab=g1b}
N 3080 -440 3040 -440 {lab=g0}
N 3280 -340 3240 -340 {lab=g0}
C {lab_pin.sym} 3120 -550 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 3120 -520 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3120 -440 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 3120 -340 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3320 -340 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3120 -290 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 3040 -520 0 0 {name=l82 lab=g1b}
C {lab_pin.sym} 3040 -340 0 0 {name=l83 lab=g1b}
C {lab_pin.sym} 3040 -440 0 0 {name=l84 lab=g0}
C {lab_pin.sym} 3240 -340 0 0 {name=l85 lab=g0}
C {lab_pin.sym} 3380 -390 0 1 {name=l86 lab=s10}
T {s11 = NOR(g1b, g0b)} 3460 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -520 0 0 {name=MP11A
W=1.68
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 3500 -440 0 0 {name=MP11B
W=1.68
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3500 -340 0 0 {name=MN11A
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3700 -340 0 0 {name=MN11B
W=0.42
L=0.5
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
N 3520 -490 3520 -470 {lab=p11}
N 3520 -410 3520 -390 {lab=s11}
N 3520 -390 3520 -370 {lab=s11}
N 3520 -390 3720 -390 {lab=s11}
N 3720 -390 3720 -370 {lab=s11}
N 3720 -390 3780 -390 {lab=s11}
N 3520 -310 3520 -290 {lab=vss}
N 3520 -290 3720 -290 {lab=vss}
N 3720 -310 3720 -290 {lab=vss}
N 3480 -520 3440 -520 {lab=g1b}
N 3480 -340 3440 -340 {lab=g1b}
N 3480 -440 3440 -440 {lab=g0b}
N 3680 -340 3640 -340 {lab=g0b}
C {lab_pin.sym} 3520 -550 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3520 -520 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 3520 -440 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3520 -340 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 3720 -340 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3520 -290 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 3440 -520 0 0 {name=l93 lab=g1b}
C {lab_pin.sym} 3440 -340 0 0 {name=l94 lab=g1b}
C {lab_pin.sym} 3440 -440 0 0 {name=l95 lab=g0b}
C {lab_pin.sym} 3640 -340 0 0 {name=l96 lab=g0b}
C {lab_pin.sym} 3780 -390 0 1 {name=l97 lab=s11}
T {tail unit gates} 3960 -760 0 0 0.3 0.3 {}
T {Each set of tail units takes vbp through a transmission gate when its code
selects it and sits at vdd otherwise, so no switch is in series with the tail.
The gates carry only the units' gate charge.} 3960 -730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -520 0 0 {name=MTAIP
W=0.84
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=MTAIN
W=0.42
L=0.5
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
N 4020 -490 4020 -460 {lab=s00b}
N 4020 -460 4020 -430 {lab=s00b}
N 4020 -460 4100 -460 {lab=s00b}
N 3980 -520 3940 -520 {lab=s00}
N 3940 -520 3940 -460 {lab=s00}
N 3940 -460 3940 -400 {lab=s00}
N 3940 -400 3980 -400 {lab=s00}
N 3900 -460 3940 -460 {lab=s00}
C {lab_pin.sym} 3900 -460 0 0 {name=l201 lab=s00}
C {lab_pin.sym} 4020 -550 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 4020 -520 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 4020 -400 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 4020 -370 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 4100 -460 0 1 {name=l206 lab=s00b}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -480 0 0 {name=MTAN
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 4500 -480 0 0 {name=MTAP
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} 4700 -480 0 0 {name=MTAU
W=0.84
L=0.5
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
N 4320 -510 4320 -540 {lab=vbp}
N 4320 -540 4520 -540 {lab=vbp}
N 4520 -540 4520 -510 {lab=vbp}
N 4320 -450 4320 -420 {lab=vbpa}
N 4320 -420 4520 -420 {lab=vbpa}
N 4520 -450 4520 -420 {lab=vbpa}
N 4520 -420 4720 -420 {lab=vbpa}
N 4720 -450 4720 -420 {lab=vbpa}
N 4720 -420 4800 -420 {lab=vbpa}
C {lab_pin.sym} 4320 -540 0 0 {name=l207 lab=vbp}
C {lab_pin.sym} 4280 -480 0 0 {name=l208 lab=s00b}
C {lab_pin.sym} 4320 -480 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 4480 -480 0 0 {name=l210 lab=s00}
C {lab_pin.sym} 4520 -480 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4680 -480 0 0 {name=l212 lab=s00b}
C {lab_pin.sym} 4720 -510 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 4720 -480 0 1 {name=l214 lab=vdd}
T {units A (M5A): on from code 01 up} 4300 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MTBIP
W=0.84
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4000 -80 0 0 {name=MTBIN
W=0.42
L=0.5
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
N 4020 -170 4020 -140 {lab=s11b}
N 4020 -140 4020 -110 {lab=s11b}
N 4020 -140 4100 -140 {lab=s11b}
N 3980 -200 3940 -200 {lab=s11}
N 3940 -200 3940 -140 {lab=s11}
N 3940 -140 3940 -80 {lab=s11}
N 3940 -80 3980 -80 {lab=s11}
N 3900 -140 3940 -140 {lab=s11}
C {lab_pin.sym} 3900 -140 0 0 {name=l215 lab=s11}
C {lab_pin.sym} 4020 -230 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 4020 -200 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 4020 -80 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 4020 -50 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 4100 -140 0 1 {name=l220 lab=s11b}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -160 0 0 {name=MTBN
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 4500 -160 0 0 {name=MTBP
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} 4700 -160 0 0 {name=MTBU
W=0.84
L=0.5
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
N 4320 -190 4320 -220 {lab=vbp}
N 4320 -220 4520 -220 {lab=vbp}
N 4520 -220 4520 -190 {lab=vbp}
N 4320 -130 4320 -100 {lab=vbpb}
N 4320 -100 4520 -100 {lab=vbpb}
N 4520 -130 4520 -100 {lab=vbpb}
N 4520 -100 4720 -100 {lab=vbpb}
N 4720 -130 4720 -100 {lab=vbpb}
N 4720 -100 4800 -100 {lab=vbpb}
C {lab_pin.sym} 4320 -220 0 0 {name=l221 lab=vbp}
C {lab_pin.sym} 4280 -160 0 0 {name=l222 lab=s11}
C {lab_pin.sym} 4320 -160 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 4480 -160 0 0 {name=l224 lab=s11b}
C {lab_pin.sym} 4520 -160 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 4680 -160 0 0 {name=l226 lab=s11}
C {lab_pin.sym} 4720 -190 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4720 -160 0 1 {name=l228 lab=vdd}
T {units B (M5B): on at code 11} 4300 -80 0 0 0.15 0.15 {}
C {ipin.sym} 4320 -760 0 0 {name=p8 lab=vbp}
C {opin.sym} 4800 -420 0 0 {name=p9 lab=vbpa}
C {opin.sym} 4800 -100 0 0 {name=p10 lab=vbpb}
N 4320 -760 4360 -760 {lab=vbp}
C {lab_pin.sym} 4360 -760 0 1 {name=l299 lab=vbp}
T {1.68/0.15 and 0.84/0.15: a few tens of kOhm into about 1 pF of gates,
settled well inside a gain change; the pull-ups are off while the gate passes} 4300 60 0 0 0.15 0.15 {}
