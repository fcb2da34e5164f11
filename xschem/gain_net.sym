v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 70 -100 70 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 0 -80 0 -60 {}
L 4 0 70 0 90 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vin dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=inn dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=vout dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=g1 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=g0 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=vbp dir=in}
B 5 117.5 27.5 122.5 32.5 {name=vbpa dir=out}
B 5 117.5 47.5 122.5 52.5 {name=vbpb dir=out}
T {vin} -95 -37 0 0 0.2 0.2 {}
T {inn} 95 -17 0 1 0.2 0.2 {}
T {vout} 95 3 0 1 0.2 0.2 {}
T {g1} -95 3 0 0 0.2 0.2 {}
T {g0} -95 23 0 0 0.2 0.2 {}
T {vdd} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 53 0 0 0.2 0.2 {hcenter=true}
T {vbp} -95 43 0 0 0.2 0.2 {}
T {vbpa} 95 23 0 1 0.2 0.2 {}
T {vbpb} 95 43 0 1 0.2 0.2 {}
T {@symname} -100 -82 0 0 0.25 0.25 {}
T {@name} 100 -80 0 1 0.2 0.2 {}
