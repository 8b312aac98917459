bootstrap opening instant bench

vdd avdd 0 {vdd}

* Switch between its input and a forced output 10 mV away, for the channel conductance
.subckt conductance avdd track level=0 offset=0.01
vin in0 0 {level}
rin in0 vin 100
xswitch avdd 0 track vin out bootstrap
vout out0 0 {level+offset}
vam out0 out 0
.ends conductance

* Open at five inputs after a full track, output 10 mV above and below the input
vtrk trk0 0 pulse(0 {vdd} 20n 100p 100p 625n 2u)
rtrk trk0 trk 1k
xup0v0 avdd trk conductance level=0 offset=0.01
xdown0v0 avdd trk conductance level=0 offset=-0.01
xup0v3 avdd trk conductance level=0.3 offset=0.01
xdown0v3 avdd trk conductance level=0.3 offset=-0.01
xup0v6 avdd trk conductance level=0.6 offset=0.01
xdown0v6 avdd trk conductance level=0.6 offset=-0.01
xup0v9 avdd trk conductance level=0.9 offset=0.01
xdown0v9 avdd trk conductance level=0.9 offset=-0.01
xup1v2 avdd trk conductance level=1.2 offset=0.01
xdown1v2 avdd trk conductance level=1.2 offset=-0.01

.control
set num_threads=1
option reltol=1e-5
save i(v.xup0v0.vam) v(xup0v0.out) v(xup0v0.vin) i(v.xdown0v0.vam) v(xdown0v0.out) v(xdown0v0.vin)
+ i(v.xup0v3.vam) v(xup0v3.out) v(xup0v3.vin) i(v.xdown0v3.vam) v(xdown0v3.out) v(xdown0v3.vin)
+ i(v.xup0v6.vam) v(xup0v6.out) v(xup0v6.vin) i(v.xdown0v6.vam) v(xdown0v6.out) v(xdown0v6.vin)
+ i(v.xup0v9.vam) v(xup0v9.out) v(xup0v9.vin) i(v.xdown0v9.vam) v(xdown0v9.out) v(xdown0v9.vin)
+ i(v.xup1v2.vam) v(xup1v2.out) v(xup1v2.vin) i(v.xdown1v2.vam) v(xdown1v2.out) v(xdown1v2.vin)
tran 0.05n 0.67u

* Take the channel conductance as the difference of the two currents over the difference
* of the two drain-source voltages. The switch counts as open once that conductance falls
* below 100 uS (10 kohm, 33 times the 300 ohm Ron limit; on 9.5 pF the time constant is
* then 95 ns). Times are from the midpoint of the falling track edge.
let track_fall = 645.15n
let opened_at = vector(5)
let found = 0
let k = 0
foreach label 0v0 0v3 0v6 0v9 1v2
  let conductance = (i(v.xup{$label}.vam) - i(v.xdown{$label}.vam)) / (v(xup{$label}.out) - v(xup{$label}.vin) - v(xdown{$label}.out) + v(xdown{$label}.vin))
  let opened = -1
  meas tran opened when conductance=1e-4 fall=1 from=645.2n
  if opened > 0
    let open_ns = (opened - track_fall) * 1e9
    echo "open_{$label}_ns = $&open_ns"
    let opened_at[k] = open_ns
    let found = found + 1
  else
    echo "open at {$label}: the conductance never fell below 100 uS"
  end
  let k = k + 1
end

* Take the bow as the largest distance from the line through the 0 V and 1.2 V openings
if found = 5
  let bow = 0
  let k = 1
  repeat 3
    let line = opened_at[0] + (opened_at[4] - opened_at[0]) * k / 4
    let distance = abs(opened_at[k] - line)
    if distance > bow
      let bow = distance
    end
    let k = k + 1
  end
  echo "open_bow_ns = $&bow"
end
.endc
.end
