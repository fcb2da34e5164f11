v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inp dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vbpa dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vbpb dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=v1 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=tail dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=mirror dir=inout}
T {vdd} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 53 0 0 0.2 0.2 {hcenter=true}
T {inp} -95 -27 0 0 0.2 0.2 {}
T {inn} -95 -7 0 0 0.2 0.2 {}
T {vbp} -95 13 0 0 0.2 0.2 {}
T {vbpa} -95 33 0 0 0.2 0.2 {}
T {vbpb} -95 53 0 0 0.2 0.2 {}
T {v1} 95 -27 0 1 0.2 0.2 {}
T {tail} 95 -7 0 1 0.2 0.2 {}
T {mirror} 95 13 0 1 0.2 0.2 {}
T {@symname} -100 -92 0 0 0.25 0.25 {}
T {@name} 100 -90 0 1 0.2 0.2 {}
