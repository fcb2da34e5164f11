* psrr: supply rejection of the driver, referred to its input
.include spice/driver.spice

vdd vdd 0 dc {vdd} ac 0
ibias vdd ibias dc 10u
vpd pd 0 dc 0

vsig sig 0 dc 0.35 ac 0
rsig sig vin 100
vrefsrc refsrc 0 dc 0.5
rref refsrc vref 1k

* code 01, gain -2: g1 on vss, g0 on vdd
xdut vdd 0 vin vref ibias pd 0 vdd vout driver
cload vout 0 10p

.control
save v(vout)
op
let vout_op = v(vout)
* a driver that is not working gives no figure
if abs(vout_op - 0.8) < 0.05
  alter vsig acmag = 1
  ac dec 1 1k 100k
  let gain = mag(v(vout))
  let gain_1k = gain[0]
  let gain_10k = gain[1]
  let gain_100k = gain[2]
  set signal_1k = "$&gain_1k"
  set signal_10k = "$&gain_10k"
  set signal_100k = "$&gain_100k"
  alter vsig acmag = 0
  alter vdd acmag = 1
  ac dec 1 1k 100k
* input-referred: the signal gain over the supply's gain to vout
  let supply = mag(v(vout))
  let psrr_1k_db = 20 * log10($signal_1k / supply[0])
  let psrr_10k_db = 20 * log10($signal_10k / supply[1])
  let psrr_100k_db = 20 * log10($signal_100k / supply[2])
  echo "psrr_1k_db = $&psrr_1k_db"
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_100k_db = $&psrr_100k_db"
else
  echo "vout sits at $&vout_op V instead of 0.8 V: no supply rejection figure"
end
.endc
.end
