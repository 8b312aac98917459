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
vck ck 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per} 13)
rck ck clk 100

* Drive the preamp through 100 ohm, one trial a cycle, each set just after reset as the array does.
* A -2 mV trial first sets the outputs. Twelve 12 uV trials follow in the order + + - - + - at
* 0.55 V and again at 0.65 V common mode, so that each sign follows each sign and a latch that
* repeats or inverts its last decision is caught. Through the preamp's gain they put 51 to 64 uV
* on the latch, about 0.1 LSB divided by the lowest gain of 4.
.param vs=12u vset=2m
vcm cm 0 pwl(0 0.55 880n 0.55 890n 0.65)
vdiff diff 0 pwl(0 {-vset} 130n {-vset}
+ 140n {vs} 255n {vs} 265n {vs} 380n {vs} 390n {-vs} 505n {-vs}
+ 515n {-vs} 630n {-vs} 640n {vs} 755n {vs} 765n {-vs} 880n {-vs}
+ 890n {vs} 1005n {vs} 1015n {vs} 1130n {vs} 1140n {-vs} 1255n {-vs}
+ 1265n {-vs} 1380n {-vs} 1390n {vs} 1505n {vs} 1515n {-vs})
bip ip 0 v=v(cm)+v(diff)/2
bin in 0 v=v(cm)-v(diff)/2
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
tran 20p 2.6u
meas tran vtop max v(clk) from=70n to=120n
let vmid = vtop/2

* latch input just before each strobe
let vpre = v(pp) - v(pn)
meas tran l1 find vpre at=187n
meas tran l2 find vpre at=312n
meas tran l3 find vpre at=437n
meas tran l4 find vpre at=562n
meas tran l5 find vpre at=687n
meas tran l6 find vpre at=812n
meas tran l7 find vpre at=937n
meas tran l8 find vpre at=1062n
meas tran l9 find vpre at=1187n
meas tran l10 find vpre at=1312n
meas tran l11 find vpre at=1437n
meas tran l12 find vpre at=1562n
let latch_in = min(min(min(abs(l1), abs(l2)), min(abs(l3), abs(l4))), min(min(abs(l5), abs(l6)), min(abs(l7), abs(l8))))
let latch_in = min(latch_in, min(min(abs(l9), abs(l10)), min(abs(l11), abs(l12))))
let latch_in_uv = 1e6*latch_in
echo "latch_in_uv = $&latch_in_uv"

* Count a decision as wrong unless the outputs stand beyond half the supply the right way at the
* end of its evaluation, so that a latch left undecided also counts.
let vout = v(outp) - v(outn)
meas tran s0 find vout at=124n
meas tran s1 find vout at=249n
meas tran s2 find vout at=374n
meas tran s3 find vout at=499n
meas tran s4 find vout at=624n
meas tran s5 find vout at=749n
meas tran s6 find vout at=874n
meas tran s7 find vout at=999n
meas tran s8 find vout at=1124n
meas tran s9 find vout at=1249n
meas tran s10 find vout at=1374n
meas tran s11 find vout at=1499n
meas tran s12 find vout at=1624n
let errors = (s0 gt -vmid)
let errors = errors + (s1 lt vmid) + (s2 lt vmid) + (s3 gt -vmid) + (s4 gt -vmid) + (s5 lt vmid) + (s6 gt -vmid)
let errors = errors + (s7 lt vmid) + (s8 lt vmid) + (s9 gt -vmid) + (s10 gt -vmid) + (s11 lt vmid) + (s12 gt -vmid)
echo "errors = $&errors"

* Time clk_cmp to the output that rises, in the eight trials that change the decision. Where the
* decision stands, the outputs do not move. Skip the delay after a wrong decision, since an
* output that never rises would void the run and hide the error count.
if errors eq 0
  meas tran d1 trig v(clk) val=vmid rise=2 targ v(outp) val=vmid rise=1 td=185n
  meas tran d3 trig v(clk) val=vmid rise=4 targ v(outn) val=vmid rise=1 td=435n
  meas tran d5 trig v(clk) val=vmid rise=6 targ v(outp) val=vmid rise=1 td=685n
  meas tran d6 trig v(clk) val=vmid rise=7 targ v(outn) val=vmid rise=1 td=810n
  meas tran d7 trig v(clk) val=vmid rise=8 targ v(outp) val=vmid rise=1 td=935n
  meas tran d9 trig v(clk) val=vmid rise=10 targ v(outn) val=vmid rise=1 td=1185n
  meas tran d11 trig v(clk) val=vmid rise=12 targ v(outp) val=vmid rise=1 td=1435n
  meas tran d12 trig v(clk) val=vmid rise=13 targ v(outn) val=vmid rise=1 td=1560n
  let delay = max(max(max(d1, d3), max(d5, d6)), max(max(d7, d9), max(d11, d12)))
  let delay_ns = 1e9*delay
  echo "delay_ns = $&delay_ns"
else
  echo "no delay measured after wrong decisions"
end

* energy from avdd a decision, over the twelve small trials, eight of which move the outputs
meas tran charge integ i(vsup) from=125n to=1625n
let energy_pj = 1e12*vtop*charge/12
echo "energy_pj = $&energy_pj"

* idle current with clk_cmp held low, as in power-down
meas tran idle avg i(vsup) from=2.1u to=2.6u
let idle_ua = 1e6*idle
echo "idle_ua = $&idle_ua"
.endc
.end
