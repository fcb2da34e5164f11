* core: input stage, second stage and compensation
.subckt core vdd vss inp inn vbp vbpa vbpb pd vout
xpair vdd vss inp inn vbp vbpa vbpb v1 tail mirror pair
xstage2 vdd vss v1 vbp pd vout stage2
xcomp vdd vss v1 vout vbp vc vz vr comp
.ends core
