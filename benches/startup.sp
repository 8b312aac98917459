bias start-up after power-down release and after a supply ramp

* Release pd at 1 us with the supply already up
vsup_wake avdd_wake 0 {vdd}
vpd_wake pd_wake_src 0 pulse({vdd} 0 1u 100p 100p 20u 40u)
rpd_wake pd_wake_src pd_wake 1k
xwake avdd_wake 0 pd_wake out_wake bias

* Load it with the preamp, inputs at the 0.6 V common mode
vout_wake load_wake out_wake 0
vcm_wake cm_wake 0 0.6
rip_wake cm_wake inp_wake 1k
rin_wake cm_wake inn_wake 1k
xpre_wake avdd_wake 0 pd_wake inp_wake inn_wake outp_wake outn_wake load_wake preamp

* Ramp the supply from 0 to vdd over 10 us with pd held low
vsup_ramp avdd_ramp 0 pwl(0 0 10u {vdd})
vpd_ramp pd_ramp_src 0 0
rpd_ramp pd_ramp_src pd_ramp 1k
xramp avdd_ramp 0 pd_ramp out_ramp bias

* Load it with the preamp as well
vout_ramp load_ramp out_ramp 0
vcm_ramp cm_ramp 0 0.6
rip_ramp cm_ramp inp_ramp 1k
rin_ramp cm_ramp inn_ramp 1k
xpre_ramp avdd_ramp 0 pd_ramp inp_ramp inn_ramp outp_ramp outn_ramp load_ramp preamp

* Use gear, since trapezoidal steps ring on the ammeter currents for microseconds
.option method=gear

.control
set num_threads=1
save i(vout_wake) i(vout_ramp)
tran 1n 14u 0 2n

* Take each final current over the last 0.5 us
* Preset each result to -1 A, so that a measure that fails reads as a dead bias.
let final_wake = -1
let final_ramp = -1
meas tran final_wake avg i(vout_wake) from=13.5u to=14u
meas tran final_ramp avg i(vout_ramp) from=13.5u to=14u

* Treat a final current outside 2.5 to 10 uA as a dead or broken bias
* The corners and crossings give 3.41 to 7.65 uA. Mismatch spreads it by 6 to 8 % rms at
* ss_1v62_m40C, where the lowest of ten samples is 2.96 uA.
let low = 2.5e-6
let high = 10e-6
let dead = (final_wake lt low) + (final_wake gt high) + (final_ramp lt low) + (final_ramp gt high)

* Find the last sample outside 2 % of final, counted from pd release and from the end of the ramp
let outside_wake = abs(i(vout_wake) - final_wake) gt 0.02 * abs(final_wake)
let outside_ramp = abs(i(vout_ramp) - final_ramp) gt 0.02 * abs(final_ramp)
let last_wake = vecmax(time * outside_wake * (time ge 1u))
let last_ramp = vecmax(time * outside_ramp * (time ge 10u))
let settle_wake = (last_wake - 1u) * 1e6
let settle_ramp = (last_ramp - 10u) * 1e6
if settle_ramp lt 0
  let settle_ramp = 0
end
let settle = settle_wake
if settle_ramp gt settle_wake
  let settle = settle_ramp
end

let final_wake_ua = final_wake * 1e6
let final_ramp_ua = final_ramp * 1e6
echo "final_ua = $&final_wake_ua"
echo "ramp_final_ua = $&final_ramp_ua"
if dead gt 0
  echo "dead = 1"
else
  echo "wake_us = $&settle_wake"
  echo "ramp_us = $&settle_ramp"
  echo "settle_us = $&settle"
end
.endc
.end
