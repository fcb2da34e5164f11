v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain -2 resistors, matched high-po units} -200 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=vout}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 100 0 0 {name=RIN
L=51.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=vss}
T {one 0.69 um unit, 24.8 kOhm, wide for matching} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 100 0 0 {name=RF1
L=51.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l4 lab=vout}
C {lab_pin.sym} 300 130 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 250 0 0 {name=RF2
L=51.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 220 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 300 280 0 0 {name=l8 lab=inn}
C {lab_pin.sym} 280 250 0 0 {name=l9 lab=vss}
T {two units in series, ratio set by matching} 340 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 900 130 0 0 {name=l13 lab=vout}
T {about 0.2 pF across Rf, cancels the pair's input pole} 940 140 0 0 0.2 0.2 {}
C {capa.sym} 600 100 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 70 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 600 130 0 0 {name=l11 lab=vss}
T {wire load estimate} 630 90 0 0 0.2 0.2 {}
