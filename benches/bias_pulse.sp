bias recovery after power-down pulses of 1 to 512 ns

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

* Widths, named in ns
* The short ones end while the loop is collapsing and the kick node is charging; by 512 ns the
* loop is off and the kick node charged, as after the long sleep of the startup bench.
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
x14 avdd pulse_case width=14n
x16 avdd pulse_case width=16n
x20 avdd pulse_case width=20n
x24 avdd pulse_case width=24n
x32 avdd pulse_case width=32n
x48 avdd pulse_case width=48n
x64 avdd pulse_case width=64n
x96 avdd pulse_case width=96n
x128 avdd pulse_case width=128n
x192 avdd pulse_case width=192n
x256 avdd pulse_case width=256n
x384 avdd pulse_case width=384n
x512 avdd pulse_case width=512n

* Use gear, since trapezoidal steps ring on the ammeter currents
.option method=gear

.control
set num_threads=1
set widths = ( 1 2 3 4 5 6 7 8 9 10 11 12 14 16 20 24 32 48 64 96 128 192 256 384 512 )
save v(avdd)
foreach width $widths
  save i(v.x{$width}.vload) v(x{$width}.out)
  foreach node vbn vbp deg pdb kick kick_src
    save v(x{$width}.xbias.{$node})
  end
end
tran 1n 5.1u 0 2n
let run_end = vecmax(time)

* Take each case's running current just before its pulse, and the last sample outside 2 % of it
* after the pulse ends. A bias still outside at the end of the run, or outside the startup bench's
* 2.5 to 10 uA before its pulse, reads 3 us, less than every case's run after its pulse, and
* fails the row.
let worst = 0
foreach width $widths
  let running = -1
  meas tran running avg i(v.x{$width}.vload) from=1.3u to=1.5u
  let outside = abs(i(v.x{$width}.vload) - running) gt 0.02 * abs(running)
  let pulse_end = 1.5e-6 + $width * 1e-9
  let last = vecmax(time * outside * (time ge pulse_end))
  let settle = (last - pulse_end) * 1e6
  if settle lt 0
    let settle = 0
  end
  if last ge run_end
    let settle = 3
  end
  if (running lt 2.5e-6) or (running gt 10e-6)
    let settle = 3
  end
  let running_ua = running * 1e6
  echo "case $width ns: running $&running_ua uA, settled $&settle us after the pulse"
  if settle gt worst
    let worst = settle
  end
end
echo "settle_us = $&worst"

* Find how far any node of the bias goes past avdd or below vss over the release and the pulses
let over = -9
let under = -9
foreach width $widths
  foreach node xbias.vbn xbias.vbp xbias.deg xbias.pdb xbias.kick xbias.kick_src out
    let high = vecmax(v(x{$width}.{$node}) - v(avdd))
    let low = -vecmin(v(x{$width}.{$node}))
    if high gt over
      let over = high
    end
    if low gt under
      let under = low
    end
  end
end
let over_mv = over * 1e3
let under_mv = under * 1e3
echo "over_mv = $&over_mv"
echo "under_mv = $&under_mv"
.endc
.end
