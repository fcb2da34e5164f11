* sampling: the converter's 10 pF sampling capacitor switched onto vout after a reset
.include spice/driver.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* vout at 1.3 V for the first acquisition, 0.3 V for the second
vsig sig 0 pwl(0 0.1 12.5u 0.1 12.505u 0.6 21.5u 0.6)
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
* route to the converter and the switch's own pads
croute vout 0 0.5p

* The sampling capacitor is reset to the far end of the swing before each acquisition.
vrst rst 0 pwl(0 0.3 12.2u 0.3 12.201u 1.3 21.5u 1.3)

* Two transmission gates of kit devices: reset, then sample. Clocks have 1 ns edges
* and 50 ohm drivers.
vreset reset_drive 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 12.2u 0 12.201u {vdd} 17u {vdd} 17.001u 0)
vresetb resetb_drive 0 pwl(0 0 8u 0 8.001u {vdd} 12.2u {vdd} 12.201u 0 17u 0 17.001u {vdd})
vsample sample_drive 0 pwl(0 0 8.1u 0 8.101u {vdd} 12u {vdd} 12.001u 0 17.1u 0 17.101u {vdd} 21u {vdd} 21.001u 0)
vsampleb sampleb_drive 0 pwl(0 {vdd} 8.1u {vdd} 8.101u 0 12u 0 12.001u {vdd} 17.1u {vdd} 17.101u 0 21u 0 21.001u {vdd})
rreset reset_drive reset 50
rresetb resetb_drive resetb 50
rsample sample_drive sample 50
rsampleb sampleb_drive sampleb 50

xrn cs reset rst 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xrp cs resetb rst vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
xsn vout sample cs 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
xsp vout sampleb cs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
csample cs 0 10p

* The 250 uV band needs tolerances well under the default reltol.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(cs) v(sample)
tran 1n 21.5u 0 2n
wrdata sampling.txt v(vout) v(cs) v(sample)
.endc
.end
