preamp bench

* supply and power-down
vdd avdd 0 {vdd}
vsup avdd avp 0
vpd pd_src 0 pwl(0 0 5u 0 5.1u {vdd})
rpd pd_src pd 1k

* bias block
xbias avdd 0 pd ibias bias

* inputs through the source impedance
* The ammeter vq also ramps inp from 0 to 1.2 V in the first 1.2 us of the transient.
.param vcm=0.6
vip ip 0 dc {vcm} ac 0.5
vin in 0 dc {vcm} ac 0.5 180
vq ip ipq dc 0 pwl(0 0.6 100n 0.6 1.1u -0.6 1.2u -0.6 1.3u 0)
rip ipq inp 100
rin in inn 100

* device under test, loaded by the latch in reset
xdut avp 0 pd inp inn outp outn ibias preamp
vclk clk 0 0
xlatch avdd 0 clk outp outn lp ln strongarm
clp lp 0 5f
cln ln 0 5f

.control
set num_threads=1

* operating point
op
let vocm = 0.5*(v(outp)+v(outn))
let tail_ua = 1e6*@m.xdut.xtail.msky130_fd_pr__pfet_01v8[id]
echo "vocm_v = $&vocm"
echo "tail_ua = $&tail_ua"

* gain and bandwidth
save outp outn
ac dec 40 1k 1g
let gdiff = mag(v(outp)-v(outn))
meas ac gain find gdiff at=1k
let g3db = gain/sqrt(2)
meas ac f3db when gdiff=g3db fall=1
let f3db_mhz = f3db/1e6
echo "gain = $&gain"
echo "f3db_mhz = $&f3db_mhz"

* tail margin at 0.65 V input common mode
alter vip dc=0.65
alter vin dc=0.65
op
let tail_margin_mv = 1e3*(abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "tail_margin_mv = $&tail_margin_mv"

* Take the input charge and the currents from one transient, pd rising at 5 us. The charge that
* a slow 0 to 1.2 V ramp of one gate draws, the other at 0.6 V, divided by 1.2 V, is the
* capacitance that the top node sees over its range. The ramp current over the ramp rate is the
* small-signal input capacitance at each point.
alter vip dc=0.6
alter vin dc=0.6
save vq#branch vsup#branch
tran 10n 15u
meas tran qin integ i(vq) from=0 to=1.2u
meas tran iramp max i(vq) from=150n to=1.05u
meas tran iactive avg i(vsup) from=4u to=5u
meas tran ipd avg i(vsup) from=14u to=15u
let qin_ff = 1e15*abs(qin)/1.2
let cin_max_ff = 1e15*iramp/1.2e6
let idd_ua = 1e6*iactive
let pd_ua = 1e6*ipd
echo "qin_ff = $&qin_ff"
echo "cin_max_ff = $&cin_max_ff"
echo "idd_ua = $&idd_ua"
echo "pd_ua = $&pd_ua"
.endc
.end
