* opamp_noise: input-referred noise of the op-amp alone at the code, and the simulator's 4kT
.include spice/ota.spice

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
vpd pd 0 dc 0

* the input source has no resistor, so only the op-amp's own noise is referred to it
vinp inp 0 dc {vref_code} ac 1
xota vdd 0 inp inn ibias pd vout vbp vbpa vbpb ota

* the code's tail units, gated as gain_net's decoder gates them: set A from code 01 up, set B at code 11
rtaila vbpa vbp {code == 0 ? 1e12 : 1}
rtailapark vbpa vdd {code == 0 ? 1 : 1e12}
rtailb vbpb vbp {code == 3 ? 1 : 1e12}
rtailbpark vbpb vdd {code == 3 ? 1e12 : 1}

* The loop is closed for DC only, by a noiseless copy of vout shifted to inp through 1 MH, so vout
* sits at its centre; 1 F holds inn for AC. The string's load is a noiseless conductance (string_g,
* from the network run).
vshift shift 0 dc {vout_centre - vref_code}
efb fb 0 vout shift 1
lfb fb inn 1e6
cinn inn 0 1
vfar far 0 dc {vin_centre}
gload vout far vout far {string_g}
cload vout 0 10p

* a plain 1 kOhm resistor: its density is 4kT times 1 kOhm
rkt kt 0 1k
ckt kt 0 1p

.control
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
echo "opamp_vout_v = $&vout_op"
noise v(vout) vinp dec 20 10 1e6
setplot noise1
wrdata opamp_noise.txt inoise_spectrum
noise v(kt) vinp dec 2 10 100
setplot noise3
wrdata resistor_noise.txt onoise_spectrum
.endc
.end
