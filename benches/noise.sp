noise bench, an estimate from .noise on the schematic comparator plus kT/C of the top node

* top node a side for kT/C: array at preset, switch in hold, and the core's wire estimate
* The preamp's gate charge is left out, which errs towards more noise.
vtop_ac top 0 dc 0.6 ac 1
vtrack track 0 0
vtrack_b track_b 0 {vdd}
vhigh high 0 {vdd}
xdac vref_n 0 top mid 0 track track_b 0 high high high high high high high high high cdac
vref_n vref_n 0 {vref}
xswitch avdd 0 track vin_held top bootstrap
vin_held vin_held 0 0.6
cwire top 0 8f

* KLU breaks .noise, so name the default solver
.options sparse

vdd avdd 0 {vdd}

* thermometer for kT
.model rtherm r tc1=1e-3 tnom=27
vtherm th 0 1
rtherm th 0 1k rtherm

* preamp on the bias block, loaded by the latch in reset
vpd pd 0 0
xbias avdd 0 pd ibias bias
* The source resistors make no noise here, since the real source is the DAC, whose kT/C is added apart.
* A unit AC source on one input alone is a unit differential input, since the circuit is symmetric.
vip ip 0 dc 0.6 ac 1
vin in 0 0.6
rip ip inp 100 noisy=0
rin in inn 100 noisy=0
xpre avdd 0 pd inp inn outp outn ibias preamp
vclkl clkl 0 0
xload avdd 0 clkl outp outn lp ln strongarm
clp lp 0 5f
cln ln 0 5f

* Hold a copy of the latch in its integration phase. With clk_cmp high and its integrating nodes
* held at 0.1 to 0.4 V by noiseless resistors, the input pair conducts in saturation while the
* cross-coupled pair is still off, as in the first part of a decision. Its inputs and those of the
* clocked copy below are moved to the preamp's output common mode once the operating point is known.
vclkh clkh 0 {vdd}
vlp lip 0 dc 0.5 ac 1
vln lin 0 0.5
rlp lip linp 100 noisy=0
rln lin linn 100 noisy=0
xlatch avdd 0 clkh linp linn lop lon strongarm
rhold1 xlatch.dia 0 10k noisy=0
rhold2 xlatch.dib 0 10k noisy=0
clop lop 0 5f
clon lon 0 5f

* clocked copy of the latch for the integration time
vck ck 0 pulse(0 {vdd} 10n 100p 100p 50n 100n)
rck ck clk 100
vcm cm 0 0.5
xclocked avdd 0 clk cm cm cop con strongarm
ccop cop 0 5f
ccon con 0 5f

.control
set num_threads=1
echo "noise figures are estimates from .noise on the schematic"

* temperature from the thermometer
op
let tkelvin = 273.15 + 27 + (1/(1e3*abs(i(vtherm))) - 1)/1e-3
set tk = "$&tkelvin"

* Feed both latch copies at the preamp's output common mode at this corner
let latch_cm = (v(outp) + v(outn))/2
let latch_cm_mv = 1e3*latch_cm
echo "latch_cm_mv = $&latch_cm_mv"
alter vlp dc = $&latch_cm
alter vln dc = $&latch_cm
alter vcm dc = $&latch_cm

* Check the held copy's integrating nodes at the new input level
op
let latch_hold_mv = 1e3*(v(xlatch.dia) + v(xlatch.dib))/2
echo "latch_hold_mv = $&latch_hold_mv"

* top-node capacitance from its charging current
ac lin 1 1meg 1meg
let ctop_f = real(imag(-i(vtop_ac))/(2*pi*1e6))
set ctop = "$&ctop_f"
let ctop_ff = 1e15*ctop_f
echo "ctop_ff = $&ctop_ff"

* preamp gain, then its output noise over its own band, referred by that gain
ac dec 20 1k 10g
let gdiff = mag(v(outp)-v(outn))
meas ac gain find gdiff at=1k
set preamp_gain = "$&gain"
noise v(outp,outn) vip dec 20 1k 10g 1
let preamp_uv = 1e6*onoise_total/$preamp_gain
set preamp = "$&preamp_uv"
echo "preamp_uv = $&preamp_uv"

* Check that the poly loads make noise, as res_xhigh_po would not
let rload = onoise_total_r.xpre.xrp1.rbody^2 + onoise_total_r.xpre.xrp2.rbody^2
let rload = rload + onoise_total_r.xpre.xrp3.rbody^2 + onoise_total_r.xpre.xrp4.rbody^2
let rload = rload + onoise_total_r.xpre.xrn1.rbody^2 + onoise_total_r.xpre.xrn2.rbody^2
let rload = rload + onoise_total_r.xpre.xrn3.rbody^2 + onoise_total_r.xpre.xrn4.rbody^2
let preamp_loads_uv = 1e6*sqrt(rload)/$preamp_gain
echo "preamp_loads_uv = $&preamp_loads_uv"

* Take the integration time from clk_cmp rising to a latch node reaching a quarter of the supply,
* where the cross-coupled nfets take over. Integrating white noise over a window T has a noise
* bandwidth of 1/(2T), so the held latch's input noise is integrated up to that frequency.
tran 10p 30n
let vtop = v(avdd)[0]
* Follow the higher of the two nodes: with mismatch the losing node can turn back below a
* quarter of the supply.
let xhigh = (v(xclocked.xa) + v(xclocked.xb) + abs(v(xclocked.xa) - v(xclocked.xb)))/2
meas tran tint trig v(clk) val=vtop/2 rise=1 targ xhigh val=vtop/4 rise=1
let fband = 1/(2*tint)
set fband = "$&fband"
let tint_ps = 1e12*tint
echo "latch_window_ps = $&tint_ps"
noise v(xlatch.dia,xlatch.dib) vlp dec 20 1k $fband
let latch_uv = 1e6*inoise_total
set latch = "$&latch_uv"
echo "latch_uv = $&latch_uv"

* combine, the latch referred through the preamp gain
let comparator_uv = sqrt($preamp^2 + ($latch/$preamp_gain)^2)
echo "comparator_uv = $&comparator_uv"
let ktc_uv = 1e6*sqrt(2*1.380649e-23*$tk/$ctop)
echo "ktc_uv = $&ktc_uv"
let input_lsb = sqrt(comparator_uv^2 + ktc_uv^2)/(1e6*2.4/1024)
echo "input_lsb = $&input_lsb"
.endc
.end
