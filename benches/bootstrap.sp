bootstrap switch bench

vdd avdd 0 {vdd}
vref vref 0 {vref}

* Top node of one side without the switch, DAC at its P preset with wiring and preamp estimates.
* The mid gate follows the switch's track here, a block bench's stand-in for mid_reset.
.subckt dacload top reset reset_b avdd vref
xdac vref 0 top mid 0 reset reset_b avdd 0 0 0 0 0 0 0 0 0 cdac
cwire top 0 8f
cpreamp top 0 25f
.ends dacload

* Same top node with the array as one MIM of 32 units of 12 x 12 um (about 9.5 pF),
* where only its capacitance matters
.subckt arrayload top
xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=67.88 l=67.88
cwire top 0 8f
cpreamp top 0 25f
.ends arrayload

* Cycle at 1.2 1.2 0.9 0.6 0.3 0 0 V with 50 uA pulled through in each track
vcyctrk cyctrk0 0 pulse(0 {vdd} 0.25u 100p 100p 625n 2u)
rcyctrk cyctrk0 cyctrk 1k
vcycin cycin0 0 pwl(0 1.2 3.75u 1.2 3.76u 0.9 5.75u 0.9 5.76u 0.6 7.75u 0.6 7.76u 0.3 9.75u 0.3 9.76u 0 14u 0)
rcycin cycin0 cycin 100
icyc 0 cycout pulse(0 50u 0.6u 1n 1n 250n 2u)
xcyc avdd 0 cyctrk cycin cycout bootstrap
xcycload cycout arrayload
.ic v(cycout)=1.2

* Step the input by 1.2 V during track
vsettrk settrk0 0 pulse(0 {vdd} 0.25u 100p 100p 625n 2u)
rsettrk settrk0 settrk 1k
vsetin setin0 0 pwl(0 0 0.45u 0 0.4501u 1.2)
rsetin setin0 setin 100
xset avdd 0 settrk setin setout bootstrap
vsettrkb settrkb0 0 pulse({vdd} 0 0.25u 100p 100p 625n 2u)
rsettrkb settrkb0 settrkb 1k
xsetload setout settrk settrkb avdd vref dacload

* Start from a discharged boost capacitor and internal nodes, one clock of hold
vfsttrk fsttrk0 0 pulse(0 {vdd} 125n 100p 100p 625n 2u)
rfsttrk fsttrk0 fsttrk 1k
vfstin fstin0 0 1.1
rfstin fstin0 fstin 100
xfst avdd 0 fsttrk fstin fstout bootstrap
vfsttrkb fsttrkb0 0 pulse({vdd} 0 125n 100p 100p 625n 2u)
rfsttrkb fsttrkb0 fsttrkb 1k
xfstload fstout fsttrk fsttrkb avdd vref dacload
.ic v(fstout)=0 v(xfst.top)=0 v(xfst.bottom)=0 v(xfst.gate)=0 v(xfst.pgate)=0 v(xfst.mid)=0 v(xfst.bulk)=0
+ v(xfst.bottomlow)=0 v(xfst.dischargetail)=0 v(xfst.vtx)=0 v(xfst.snapx)=0

* Hold for 10 us after one track pulse
vpdsup avdd pdsup 0
vpdtrk pdtrk0 0 pwl(0 0 0.25u 0 0.2501u {vdd} 0.875u {vdd} 0.8751u 0)
rpdtrk pdtrk0 pdtrk 1k
vpdin pdin0 0 1.2
rpdin pdin0 pdin 100
xpd pdsup 0 pdtrk pdin pdout bootstrap
xpdload pdout arrayload

* Sample 1.2 V and move the input to 0 V during the hold
vdrtrk drtrk0 0 pwl(0 0 0.25u 0 0.2501u {vdd} 0.875u {vdd} 0.8751u 0)
rdrtrk drtrk0 drtrk 1k
vdrin drin0 0 pwl(0 1.2 1u 1.2 1.01u 0)
rdrin drin0 drin 100
xdr avdd 0 drtrk drin drout bootstrap
xdrload drout arrayload

* Replica of the main switch with its bulk on its source and 10 mV across, its gate
* ramped slowly, for the gate-to-source voltage at which the switch counts as open
vrepd repd 0 10m
vrepg repg 0 pwl(0 0.3 13u 1)
xrep repd repg 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Force a 20 ns triangle on vout in hold
vcjtrk cjtrk0 0 0
rcjtrk cjtrk0 cjtrk 1k
vcjin cjin0 0 0.6
rcjin cjin0 cjin 100
vcjout cjout0 0 pwl(0 0 2u 0 2.02u 1.2 3u 1.2 3.02u 0)
vcjam cjout0 cjout 0
xcj avdd 0 cjtrk cjin cjout bootstrap

.control
set num_threads=1
option reltol=1e-5
save v(avdd) v(cyctrk) v(cycin) v(cycout)
+ v(xcyc.bottom) v(xcyc.bottomlow) v(xcyc.bulk) v(xcyc.dischargetail) v(xcyc.gate) v(xcyc.gatelow)
+ v(xcyc.mid) v(xcyc.notready) v(xcyc.pgate) v(xcyc.snapx) v(xcyc.top) v(xcyc.trackb) v(xcyc.trackd)
+ v(xcyc.trackslow) v(xcyc.vtx)
+ v(setout) v(fstout) v(drout) v(xfst.top) v(xfst.bottom) i(vpdsup) i(vcjam) v(cjout) i(vrepd) v(repg)

* Resolve the step response on a fine time grid first
tran 0.2n 0.9u

* Find when the step stays within 0.23 mV of its final value
meas tran final find v(setout) at=0.87u
let outside = (abs(v(setout) - final) gt 0.23m) * (time lt 0.86u) * time
let settle_ns = (vecmax(outside) - 0.45005u) * 1e9
echo "settle_ns = $&settle_ns"

* Run the cycles and the long hold on a coarser grid
tran 1n 13.2u

* Take Ron from the 50 uA step and the pedestal from the held sample
let drop = v(cycout) - v(cycin)
let ron_max = 0
let pedestal_max = 0
let level = 1
foreach label 1v2 0v9 0v6 0v3 0v0
  let t_before = 2u * level + 0.59u
  let t_after = t_before + 0.25u
  meas tran drop_before find drop at=$&t_before
  meas tran drop_after find drop at=$&t_after
  let ron = (drop_after - drop_before) / 50u
  echo "ron_{$label}_ohm = $&ron"
  let t_held = 2u * level + 1.2u
  meas tran held find v(cycout) at=$&t_held
  meas tran source find v(cycin) at=$&t_held
  let pedestal = (held - source) * 1e3
  echo "pedestal_{$label}_mv = $&pedestal"
  if ron > ron_max
    let ron_max = ron
  end
  if abs(pedestal) > pedestal_max
    let pedestal_max = abs(pedestal)
  end
  let level = level + 1
end
echo "ron_max_ohm = $&ron_max"
echo "pedestal_max_mv = $&pedestal_max"

* The switch counts as open once its channel conducts less than 0.1 mS (10 kohm, an RC
* of 95 ns with the 9.5 pF array). Take the gate-to-source voltage of that conductance
* from the replica, whose bulk sits on its source as the main switch's does in track,
* on its slow gate ramp.
let g_rep = -i(vrepd) / 10m
meas tran vt_open find v(repg) when g_rep=1e-4
set open_vt = "$&vt_open"
echo "open_vt_v = $open_vt"

* Time the opening after each falling track edge (the middle of the source's edge):
* the instant the gate falls through vin + open_vt_v, with the input at 1.2 to 0 V
let gate_over = v(xcyc.gate) - v(cycin)
let opens = vector(5)
let level = 1
foreach label 1v2 0v9 0v6 0v3 0v0
  let t_fall = 2u * level + 0.87515u
  meas tran t_open when gate_over=$open_vt fall=1 td=$&t_fall
  let open_ns = (t_open - t_fall) * 1e9
  let opens[level - 1] = open_ns
  echo "open_{$label}_ns = $&open_ns"
  let level = level + 1
end
* Bow: largest distance of the inner instants (0.9, 0.6, 0.3 V) from the line through
* the instants at 1.2 and 0 V
let open_bow_ns = 0
let level = 1
repeat 3
  let bow = abs(opens[level] - opens[4] - (opens[0] - opens[4]) * (1.2 - 0.3 * level) / 1.2)
  if bow > open_bow_ns
    let open_bow_ns = bow
  end
  let level = level + 1
end
echo "open_bow_ns = $&open_bow_ns"

* Take the hold capacitance from the two ramps, which cancel the leakage
let slope = 1.2 / 20n
let cj_max = 0
foreach vlevel 0.05 0.3 0.6 0.9 1.15
  meas tran i_up find i(vcjam) when v(cjout)=$vlevel rise=1
  meas tran i_down find i(vcjam) when v(cjout)=$vlevel fall=1
  let cj = (i_up - i_down) / (2 * slope) * 1e15
  if cj > cj_max
    let cj_max = cj
  end
end
echo "cj_vout_ff = $&cj_max"

* Find the largest voltage between two terminals of any device
* List the nodes and the drain, gate, source and bulk of each device
let n_avdd = v(avdd)
let n_vss = 0 * time
let n_track = v(cyctrk)
let n_vin = v(cycin)
let n_vout = v(cycout)
let n_bottom = v(xcyc.bottom)
let n_bottomlow = v(xcyc.bottomlow)
let n_bulk = v(xcyc.bulk)
let n_dischargetail = v(xcyc.dischargetail)
let n_gate = v(xcyc.gate)
let n_gatelow = v(xcyc.gatelow)
let n_mid = v(xcyc.mid)
let n_notready = v(xcyc.notready)
let n_pgate = v(xcyc.pgate)
let n_snapx = v(xcyc.snapx)
let n_top = v(xcyc.top)
let n_trackb = v(xcyc.trackb)
let n_trackd = v(xcyc.trackd)
let n_trackslow = v(xcyc.trackslow)
let n_vtx = v(xcyc.vtx)
set dev = ( trackres trackcap invp invn trackbcap trackdp trackdn trackdcap main cboost charge bottom0
+ bottomwait bottomtrack bottomkeep topgate bottomin pgateup pgatewait pgatehold bulkin bulk0 bulkcap cascode
+ discharge dischargetail midup midcap vinten vintail snap snapen lowp lown waitp waitn waitcap )
set dn = ( n_track n_trackslow n_trackb n_trackb n_trackb n_trackd n_trackd n_trackd n_vout n_top n_top
+ n_bottom n_bottom n_bottomlow n_bottomlow n_gate n_bottom n_pgate n_pgate n_pgate n_bulk n_bulk n_bulk
+ n_gate n_mid n_dischargetail n_mid n_mid n_vtx n_vss n_mid n_snapx n_gatelow n_gatelow n_notready n_notready
+ n_notready )
set gn = ( n_trackslow n_vss n_trackslow n_trackslow n_vss n_trackb n_trackb n_vss n_gate n_bottom n_gate
+ n_gatelow n_notready n_trackslow n_trackb n_pgate n_gate n_trackd n_mid n_gate n_gate n_gatelow n_vss n_avdd
+ n_trackb n_avdd n_trackb n_vss n_trackd n_bottom n_gatelow n_trackb n_mid n_mid n_mid n_mid n_vss )
set sn = ( n_vss n_vss n_avdd n_vss n_vss n_avdd n_vss n_vss n_vin n_bottom n_avdd n_vss n_bottomlow n_vss
+ n_vss n_top n_vin n_avdd n_avdd n_bottom n_vin n_vss n_vss n_mid n_dischargetail n_vss n_avdd n_vss n_mid
+ n_vtx n_snapx n_vss n_avdd n_vss n_avdd n_vss n_vss )
set bn = ( n_vss n_vss n_avdd n_vss n_vss n_avdd n_vss n_vss n_bulk n_bottom n_top n_vss n_vss n_vss n_vss
+ n_top n_bulk n_avdd n_avdd n_bulk n_bulk n_vss n_vss n_mid n_vss n_vss n_avdd n_vss n_avdd n_avdd n_vss
+ n_vss n_avdd n_vss n_avdd n_vss n_vss )
* Pair the terminals, with two-terminal parts in the d and g columns
set first = ( d d g g d s )
set second = ( g s s b b b )
let stress = 0
let k = 1
repeat $#dev
  let d = {$dn[$&k]}
  let g = {$gn[$&k]}
  let s = {$sn[$&k]}
  let b = {$bn[$&k]}
  let worst_here = 0
  let j = 1
  repeat 6
    let across = vecmax(abs({$first[$&j]} - {$second[$&j]}))
    if across > worst_here
      let worst_here = across
      set worst_pair = $first[$&j]$second[$&j]
    end
    let j = j + 1
  end
  echo "stress of $dev[$&k]: $&worst_here V across $worst_pair"
  if worst_here > stress
    let stress = worst_here
    set stress_device = $dev[$&k]$worst_pair
  end
  let k = k + 1
end
echo "worst stress in $stress_device"
echo "stress_v = $&stress"
let stress_margin_mv = 1000 * (v(avdd)[0] - stress)
echo "stress_margin_mv = $&stress_margin_mv"

* Time the gate boost in the second 1.2 V cycle
meas tran boost_final find gate_over at=2.8u
let boost_near = boost_final - 0.05
meas tran boosted when gate_over=$&boost_near rise=2
let turnon_ns = (boosted - 2.25005u) * 1e9
echo "turnon_ns = $&turnon_ns"
let boost_v = boost_final
echo "boost_v = $&boost_v"

* Measure the drift over the rest of the hold, up or down
meas tran held_early find v(drout) at=0.95u
meas tran held_late find v(drout) at=2.25u
let droop_mv = abs(held_early - held_late) * 1e3
echo "droop_mv = $&droop_mv"

* Average the avdd current over the last 1 us of the hold
meas tran pd_mean avg i(vpdsup) from=9.875u to=10.875u
let pd_ua = pd_mean * 1e6
echo "pd_ua = $&pd_ua"

* Compare the first sample after sleep with the third
meas tran first_sample find v(fstout) at=1.05u
meas tran settled_sample find v(fstout) at=5.05u
let first_error = abs(first_sample - settled_sample) * 1e3
echo "first_sample_error_mv = $&first_error"
let boost_first = v(xfst.top) - v(xfst.bottom)
let recharge_target = 0.99 * v(avdd)[0]
meas tran recharge_time when boost_first=$&recharge_target rise=1
let recharge_ns = recharge_time * 1e9
echo "recharge_ns = $&recharge_ns"
.endc
.end
