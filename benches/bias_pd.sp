bias current from avdd in power-down

* Run awake until 2 us, then hold pd high for 10 us
vdd avdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2u 0 2.0001u {vdd})
rpd pd_src pd 1k
vsup avdd avb 0
xbias avb 0 pd out bias

* Load with the preamp, whose diode takes the tail copy through its own ammeter
vout load out 0
vcm cm 0 0.6
rip cm inp 1k
rin cm inn 1k
xpre avdd 0 pd inp inn outp outn load preamp

* Use gear, since trapezoidal steps ring on the ammeter currents
.option method=gear

.control
set num_threads=1
save i(vsup) i(vout)
tran 1n 12u 0 10n

* Average the awake and power-down currents
* Preset each result to -1 A, so that a measure that fails shows as a negative current.
let awake_own = -1
let awake_out = -1
let down_own = -1
let down_out = -1
meas tran awake_own avg i(vsup) from=1.5u to=2u
meas tran awake_out avg i(vout) from=1.5u to=2u
meas tran down_own avg i(vsup) from=11u to=12u
meas tran down_out avg i(vout) from=11u to=12u

* Count the tail copy in the power-down figure, since the preamp's supply feeds its leakage
let pd_ua = (down_own + down_out) * 1e6
let pd_own_ua = down_own * 1e6
let pd_out_ua = down_out * 1e6
let awake_ua = awake_own * 1e6
let awake_out_ua = awake_out * 1e6
echo "pd_ua = $&pd_ua"
echo "pd_own_ua = $&pd_own_ua"
echo "pd_out_ua = $&pd_out_ua"
echo "awake_ua = $&awake_ua"
echo "awake_out_ua = $&awake_out_ua"
.endc
.end
