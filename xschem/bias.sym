v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -40 100 -40 100 40 -100 40 -100 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 100 0 120 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ibias dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vbp dir=out}
T {vdd} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 23 0 0 0.2 0.2 {hcenter=true}
T {ibias} -95 -17 0 0 0.2 0.2 {}
T {pd} -95 3 0 0 0.2 0.2 {}
T {vbp} 95 -7 0 1 0.2 0.2 {}
T {@symname} -100 -62 0 0 0.25 0.25 {}
T {@name} 100 -60 0 1 0.2 0.2 {}
