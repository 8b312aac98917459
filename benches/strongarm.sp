strongarm bench

* A 60 uV input is far below the simulator's default tolerances, which then decide it by rounding
* (ff_1v98_125C at reltol 1e-5 took every decision the wrong way). Tighten them here.
.options reltol=1e-6

* supply
vdd avdd 0 {vdd}
vsup avdd avs 0

* clock at 8 MHz, high in the second half of each cycle
.param per=125n
vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per} 5)
rck ck clk 100

* Drive the inputs through 100 ohm, one trial a cycle. A 10 mV trial first sets the outputs, then
* 60 uV trials of alternating sign at 0.45 V and at 0.6 V common mode flip them each cycle.
.param vs=60u
vip ip 0 pwl(0 0.455 130n 0.455 140n {0.45-vs/2} 255n {0.45-vs/2} 265n {0.45+vs/2}
+ 380n {0.45+vs/2} 390n {0.6-vs/2} 505n {0.6-vs/2} 515n {0.6+vs/2})
vin in 0 pwl(0 0.445 130n 0.445 140n {0.45+vs/2} 255n {0.45+vs/2} 265n {0.45-vs/2}
+ 380n {0.45-vs/2} 390n {0.6+vs/2} 505n {0.6+vs/2} 515n {0.6-vs/2})
rip ip inp 100
rin in inn 100

* device under test with the wire and bridge load on each output
xdut avs 0 clk inp inn outp outn strongarm
cop outp 0 5f
con outn 0 5f

.control
set num_threads=1
save clk outp outn vsup#branch
tran 20p 2.7u
meas tran vtop max v(clk) from=70n to=120n
let vmid = vtop/2

* delay from clk_cmp to the output that rises, one 60 uV trial a cycle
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
meas tran idle avg i(vsup) from=2.2u to=2.7u
let idle_ua = 1e6*idle
echo "idle_ua = $&idle_ua"
.endc
.end
