bias recovery after short power-down pulses

* One case: pd through the kit buffer that drives it in the core, the bias loaded by the preamp.
* pd is high until 0.2 us, so that the bias starts as after a sleep, and pulses once at 1.5 us.
.subckt pulse_case avdd width=1n
vpd pd_src 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0)
vpulse pd_pulse pd_src pulse(0 {vdd} 1.5u 100p 100p {width} 10u)
rpd pd_pulse pd_in 50
xbuf pd_in 0 0 avdd avdd pd sky130_fd_sc_hd__buf_2
xbias avdd 0 pd out bias
vload load out 0
vcm cm 0 0.6
rip cm inp 1k
rin cm inn 1k
xpre avdd 0 pd inp inn outp outn load preamp
.ends

vsup avdd 0 {vdd}
x1 avdd pulse_case width=1n
x2 avdd pulse_case width=2n
x3 avdd pulse_case width=3n
x4 avdd pulse_case width=4n
x5 avdd pulse_case width=5n
x6 avdd pulse_case width=6n
x7 avdd pulse_case width=7n
x8 avdd pulse_case width=8n
x9 avdd pulse_case width=9n
x10 avdd pulse_case width=10n
x11 avdd pulse_case width=11n
x12 avdd pulse_case width=12n

* Use gear, since trapezoidal steps ring on the ammeter currents
.option method=gear

.control
set num_threads=1
save i(v.x1.vload) i(v.x2.vload) i(v.x3.vload) i(v.x4.vload) i(v.x5.vload) i(v.x6.vload)
+ i(v.x7.vload) i(v.x8.vload) i(v.x9.vload) i(v.x10.vload) i(v.x11.vload) i(v.x12.vload)
tran 1n 4.6u 0 2n

* Take each case's running current just before its pulse, and the last sample outside 2 % of it
* after the pulse ends. A bias still outside at the end of the run, or outside the startup bench's
* 2.5 to 10 uA before its pulse, reads 3 us, the run's length after the pulses, and fails the row.
let worst = 0
foreach case 1 2 3 4 5 6 7 8 9 10 11 12
  let running = -1
  meas tran running avg i(v.x{$case}.vload) from=1.3u to=1.5u
  let outside = abs(i(v.x{$case}.vload) - running) gt 0.02 * abs(running)
  let pulse_end = 1.5e-6 + $case * 1e-9
  let last = vecmax(time * outside * (time ge pulse_end))
  let settle = (last - pulse_end) * 1e6
  if settle lt 0
    let settle = 0
  end
  if last ge 4.599e-6
    let settle = 3
  end
  if (running lt 2.5e-6) or (running gt 10e-6)
    let settle = 3
  end
  let running_ua = running * 1e6
  echo "case $case ns: running $&running_ua uA, settled $&settle us after the pulse"
  if settle gt worst
    let worst = settle
  end
end
echo "settle_us = $&worst"
.endc
.end
