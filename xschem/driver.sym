v {xschem version=3.4.5 file_version=1.2
* The driver is hand-written SPICE with no driver.sch. As a primitive it is netlisted
* from its format line alone, and xschem neither descends nor writes an empty .subckt.
}
G {}
K {type=primitive
format="@name @pinlist driver"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 100 0 120 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vin dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vref dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vout dir=out}
T {vdd} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 43 0 0 0.2 0.2 {hcenter=true}
T {vin} -95 -37 0 0 0.2 0.2 {}
T {vref} -95 -17 0 0 0.2 0.2 {}
T {ibias} -95 3 0 0 0.2 0.2 {}
T {pd} -95 23 0 0 0.2 0.2 {}
T {vout} 95 -7 0 1 0.2 0.2 {}
T {@symname} -100 -82 0 0 0.25 0.25 {}
T {@name} 100 -80 0 1 0.2 0.2 {}
