* core of the three-finger test layout, as Magic extracts it
.subckt bias vdd vss
XMB1 vss vss vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 sa=0 sb=0 sd=0
.ends bias
.subckt core s d g
X0 d g s s sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 s g d s sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 g s 1.2f
X2 d g s s sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=0.5
.ends core
