bootstrap switch bench

vdd avdd 0 {vdd}

* top-node load of one side, the switch adds its own junction
.subckt topload top
xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=34.64 l=34.64
cwire top 0 15f
cpreamp top 0 25f
.ends topload

* on-resistance and stress, seven cycles at 1.2 1.2 0.9 0.6 0.3 0 0 V
vcyctrk cyctrk0 0 pulse(0 {vdd} 0.25u 100p 100p 625n 2u)
rcyctrk cyctrk0 cyctrk 1k
vcycin cycin0 0 pwl(0 1.2 3.75u 1.2 3.76u 0.9 5.75u 0.9 5.76u 0.6 7.75u 0.6 7.76u 0.3 9.75u 0.3 9.76u 0 14u 0)
rcycin cycin0 cycin 100
icyc 0 cycout pulse(0 50u 0.6u 1n 1n 250n 2u)
xcyc avdd 0 cyctrk cycin cycout bootstrap
xcycload cycout topload
.ic v(cycout)=1.2

* acquisition of a full-scale step during track
vsettrk settrk0 0 pulse(0 {vdd} 0.25u 100p 100p 625n 2u)
rsettrk settrk0 settrk 1k
vsetin setin0 0 pwl(0 0 0.45u 0 0.4501u 1.2)
rsetin setin0 setin 100
xset avdd 0 settrk setin setout bootstrap
xsetload setout topload

* first track after sleep, boost capacitor and floating nodes discharged
vfsttrk fsttrk0 0 pulse(0 {vdd} 125n 100p 100p 625n 2u)
rfsttrk fsttrk0 fsttrk 1k
vfstin fstin0 0 1.1
rfstin fstin0 fstin 100
xfst avdd 0 fsttrk fstin fstout bootstrap
xfstload fstout topload
.ic v(fstout)=0 v(xfst.top)=0 v(xfst.bottom)=0 v(xfst.gate)=0 v(xfst.pgate)=0 v(xfst.mid)=0 v(xfst.bulk)=0

* leakage with track low after one track pulse
vpdsup avdd pdsup 0
vpdtrk pdtrk0 0 pwl(0 0 0.25u 0 0.2501u {vdd} 0.875u {vdd} 0.8751u 0)
rpdtrk pdtrk0 pdtrk 1k
vpdin pdin0 0 1.2
rpdin pdin0 pdin 100
xpd pdsup 0 pdtrk pdin pdout bootstrap
xpdload pdout topload

* hold capacitance on vout, forced by a triangle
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
+ v(xcyc.bottom) v(xcyc.bulk) v(xcyc.gate) v(xcyc.gatelow) v(xcyc.kick) v(xcyc.mid) v(xcyc.pgate) v(xcyc.top) v(xcyc.trackb) v(xcyc.trackslow)
+ v(setout) v(fstout) v(xfst.top) v(xfst.bottom) i(vpdsup) i(vcjam) v(cjout)
tran 0.1n 13.2u

* on-resistance from the 50 uA step in each track window
let drop = v(cycout) - v(cycin)
let ron_max = 0
let level = 1
foreach label 1v2 0v9 0v6 0v3 0v0
  let t_before = 2u * level + 0.59u
  let t_after = t_before + 0.25u
  meas tran drop_before find drop at=$&t_before
  meas tran drop_after find drop at=$&t_after
  let ron = (drop_after - drop_before) / 50u
  echo "bootstrap.ron_{$label}_ohm = $&ron"
  let t_held = 2u * level + 1.2u
  meas tran held find v(cycout) at=$&t_held
  meas tran source find v(cycin) at=$&t_held
  let pedestal = (held - source) * 1e3
  echo "bootstrap.pedestal_{$label}_mv = $&pedestal"
  if ron > ron_max
    let ron_max = ron
  end
  let level = level + 1
end
echo "bootstrap.ron_max_ohm = $&ron_max"

* added capacitance on vout in hold, leakage cancelled by the two ramps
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
echo "bootstrap.cj_vout_ff = $&cj_max"

* largest voltage between two terminals of any device
let n_avdd = v(avdd)
let n_vss = 0 * time
let n_track = v(cyctrk)
let n_vin = v(cycin)
let n_vout = v(cycout)
let n_bottom = v(xcyc.bottom)
let n_bulk = v(xcyc.bulk)
let n_gate = v(xcyc.gate)
let n_gatelow = v(xcyc.gatelow)
let n_kick = v(xcyc.kick)
let n_mid = v(xcyc.mid)
let n_pgate = v(xcyc.pgate)
let n_top = v(xcyc.top)
let n_trackb = v(xcyc.trackb)
let n_trackslow = v(xcyc.trackslow)
set dev = ( trackres trackcap invp invn main cboost charge bottom0 topgate bottomin pgateup pgatewait pgatekick kickready pgatehold pgatecap bulkin bulk0 cascode discharge midup midcap lowp lown )
set dn = ( n_track n_trackslow n_trackb n_trackb n_vout n_top n_top n_bottom n_gate n_bottom n_pgate n_pgate n_kick n_pgate n_pgate n_pgate n_bulk n_bulk n_gate n_mid n_mid n_mid n_gatelow n_gatelow )
set gn = ( n_trackslow n_vss n_trackslow n_trackslow n_gate n_bottom n_gate n_gatelow n_pgate n_gate n_trackslow n_mid n_trackslow n_mid n_gate n_vss n_gate n_gatelow n_avdd n_trackb n_trackb n_vss n_mid n_mid )
set sn = ( n_vss n_vss n_avdd n_vss n_vin n_bottom n_avdd n_vss n_top n_vin n_avdd n_avdd n_bottom n_kick n_bottom n_vss n_vin n_vss n_mid n_vss n_avdd n_vss n_avdd n_vss )
set bn = ( n_vss n_vss n_avdd n_vss n_bulk n_bottom n_top n_vss n_top n_bulk n_avdd n_avdd n_vss n_vss n_bulk n_vss n_bulk n_vss n_mid n_vss n_avdd n_vss n_avdd n_vss )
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
echo "bootstrap.stress_v = $&stress"

* avdd current over the last 1 us of a 10 us hold
meas tran pd_mean avg i(vpdsup) from=9.875u to=10.875u
let pd_ua = pd_mean * 1e6
echo "bootstrap.pd_ua = $&pd_ua"

* first sample after sleep against the third
meas tran first_sample find v(fstout) at=1.05u
meas tran settled_sample find v(fstout) at=5.05u
let first_error = (first_sample - settled_sample) * 1e3
echo "bootstrap.first_sample_error_mv = $&first_error"
let boost_first = v(xfst.top) - v(xfst.bottom)
let recharge_target = 0.99 * v(avdd)[0]
meas tran recharge_time when boost_first=$&recharge_target rise=1
let recharge_ns = recharge_time * 1e9
echo "bootstrap.recharge_ns = $&recharge_ns"

* settling of the 1.2 V step into 0.23 mV
meas tran final find v(setout) at=0.87u
let outside = (abs(v(setout) - final) gt 0.23m) * (time lt 0.86u) * time
let settle_ns = (vecmax(outside) - 0.45005u) * 1e9
echo "bootstrap.settle_ns = $&settle_ns"
.endc
.end
