strongarm bench

* A 60 uV input is far below the simulator's default tolerances, which then decide it by rounding
* (ff_1v98_125C at reltol 1e-5 took every decision the wrong way). Tighten them here.
.options reltol=1e-6

* supply
vdd avdd 0 {vdd}
vsup avdd avs 0
vpd pd 0 0

* clock at 8 MHz, high in the second half of each cycle
.param per=125n
vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per} 5)
rck ck clk 100

* Drive the preamp through 100 ohm, one trial a cycle, each set just after reset as the array does.
* A 2 mV trial first sets the outputs, then 12 uV trials of alternating sign at 0.55 V and at
* 0.65 V common mode flip them each cycle. Through the preamp's gain they put 51 to 63 uV on the
* latch, about 0.1 LSB divided by the lowest gain of 4.
.param vs=12u
vip ip 0 pwl(0 0.551 130n 0.551 140n {0.55-vs/2} 255n {0.55-vs/2} 265n {0.55+vs/2}
+ 380n {0.55+vs/2} 390n {0.65-vs/2} 505n {0.65-vs/2} 515n {0.65+vs/2})
vin in 0 pwl(0 0.549 130n 0.549 140n {0.55+vs/2} 255n {0.55+vs/2} 265n {0.55-vs/2}
+ 380n {0.55-vs/2} 390n {0.65+vs/2} 505n {0.65+vs/2} 515n {0.65-vs/2})
rip ip inp 100
rin in inn 100

* preamp on the bias block
xbias avdd 0 pd ibias bias
xpre avdd 0 pd inp inn pp pn ibias preamp

* device under test with the wire and bridge load on each output
xdut avs 0 clk pp pn outp outn strongarm
cop outp 0 5f
con outn 0 5f

.control
set num_threads=1
save clk pp pn outp outn vsup#branch
tran 20p 1.6u
meas tran vtop max v(clk) from=70n to=120n
let vmid = vtop/2

* latch input just before each strobe
let vpre = v(pp) - v(pn)
meas tran l1 find vpre at=187n
meas tran l2 find vpre at=312n
meas tran l3 find vpre at=437n
meas tran l4 find vpre at=562n
let latch_in_uv = 1e6*min(min(abs(l1), abs(l2)), min(abs(l3), abs(l4)))
echo "latch_in_uv = $&latch_in_uv"

* delay from clk_cmp to the output that rises, one trial a cycle
meas tran d1 trig v(clk) val=vmid rise=2 targ v(outn) val=vmid rise=1 td=185n
meas tran d2 trig v(clk) val=vmid rise=3 targ v(outp) val=vmid rise=1 td=310n
meas tran d3 trig v(clk) val=vmid rise=4 targ v(outn) val=vmid rise=1 td=435n
meas tran d4 trig v(clk) val=vmid rise=5 targ v(outp) val=vmid rise=1 td=560n
let delay_ns = 1e9*max(max(d1, d2), max(d3, d4))
echo "delay_ns = $&delay_ns"

* wrong decisions, read at the end of each evaluation
let vout = v(outp) - v(outn)
meas tran s1 find vout at=249n
meas tran s2 find vout at=374n
meas tran s3 find vout at=499n
meas tran s4 find vout at=624n
let errors = (s1 gt 0) + (s2 lt 0) + (s3 gt 0) + (s4 lt 0)
echo "errors = $&errors"

* energy from avdd a decision, over the four trials
meas tran charge integ i(vsup) from=125n to=625n
let energy_pj = 1e12*vtop*charge/4
echo "energy_pj = $&energy_pj"

* idle current with clk_cmp held low, as in power-down
meas tran idle avg i(vsup) from=1.1u to=1.6u
let idle_ua = 1e6*idle
echo "idle_ua = $&idle_ua"
.endc
.end
