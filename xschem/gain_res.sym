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
L 4 -120 0 -100 0 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 0 40 0 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vin dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=inn dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=vout dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vin} -95 -7 0 0 0.2 0.2 {}
T {inn} 95 -17 0 1 0.2 0.2 {}
T {vout} 95 3 0 1 0.2 0.2 {}
T {vss} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 -62 0 0 0.25 0.25 {}
T {@name} 100 -60 0 1 0.2 0.2 {}
