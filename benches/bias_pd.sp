bias current from avdd in power-down

* Run awake until 2 us, then hold pd high for 10 us
vsup avdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2u 0 2.0001u {vdd})
rpd pd_src pd 100
xbias avdd 0 pd out bias

* Load with the preamp's diode, fed through its own ammeter
vload avdd load_src 0
vout load out 0
xload load load load_src load_src sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Use gear, since trapezoidal steps ring on the ammeter currents
.option method=gear

.control
set num_threads=1
save i(vsup) i(vload) i(vout)
tran 1n 12u 0 10n

* Average the awake and power-down currents
* Preset each result to 1 A, so that a measure that fails shows as a negative current.
let awake_total = 1
let awake_load = 1
let down_total = 1
let down_load = 1
let down_out = 1
meas tran awake_total avg i(vsup) from=1.5u to=2u
meas tran awake_load avg i(vload) from=1.5u to=2u
meas tran down_total avg i(vsup) from=11u to=12u
meas tran down_load avg i(vload) from=11u to=12u
meas tran down_out avg i(vout) from=11u to=12u

* Count the load branch in the power-down figure, since it is current that the tail copy lets through
let pd_ua = -down_total * 1e6
let pd_own_ua = (-down_total - down_load) * 1e6
let pd_out_ua = down_out * 1e6
let awake_ua = (-awake_total - awake_load) * 1e6
let awake_out_ua = awake_load * 1e6
echo "pd_ua = $&pd_ua"
echo "pd_own_ua = $&pd_own_ua"
echo "pd_out_ua = $&pd_out_ua"
echo "awake_ua = $&awake_ua"
echo "awake_out_ua = $&awake_out_ua"
.endc
.end
