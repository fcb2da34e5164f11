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
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vin dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vref dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ibias dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=g1 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=g0 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vout dir=out}
T {vdd} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {vin} -95 -57 0 0 0.2 0.2 {}
T {vref} -95 -37 0 0 0.2 0.2 {}
T {ibias} -95 -17 0 0 0.2 0.2 {}
T {pd} -95 3 0 0 0.2 0.2 {}
T {g1} -95 23 0 0 0.2 0.2 {}
T {g0} -95 43 0 0 0.2 0.2 {}
T {vout} 95 -7 0 1 0.2 0.2 {}
T {@symname} -100 -102 0 0 0.25 0.25 {}
T {@name} 100 -100 0 1 0.2 0.2 {}
