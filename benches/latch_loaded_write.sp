* latch_loaded_write: the load on Q must not decide whether a write survives
* two latches share D and GATE, one with 50 fF on Q and one with 0.5 fF. a
* stored 0 is overwritten by D rising while GATE is high, GATE falls 0.6 to
* 2.0 us later, and Q must end the 5 us hold within 10% of vdd. an error is
* a write that the light latch keeps and the loaded one loses, and a sweep in
* which the light latch keeps no write at all

.param delay=0.6u
.param rise=3u
.param hold=5u
.csparam supply={vdd}
.csparam rise={rise}
.csparam hold={hold}

vsup vsup 0 {vdd}
vg gate 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 2u 0 2.01u {vdd}
+ {rise + delay} {vdd} {rise + delay + 10n} 0)
vd d 0 pwl(0 0 {rise} 0 {rise + 10n} {vdd})
x0 d gate 0 0 vsup vsup qload sky130_dc_sc_lv__dlxtp_1
x1 d gate 0 0 vsup vsup qlight sky130_dc_sc_lv__dlxtp_1
cload qload 0 50f
clight qlight 0 0.5f

.control
let errors = 0
let kept = 0
let k = 0

while k lt 8
  let delay = 0.6u + k * 0.2u
  let when = rise + delay + hold
  let finish = when + 0.1u
  alterparam delay = $&delay
  reset
  tran 1n $&finish 0 10n

  * a failed measure keeps the wrong rail; meas output goes to /dev/null,
  * because signoff would take every printed value for a figure
  let loaded = 0
  let light = 0
  meas tran loaded find v(qload) at=$&when > /dev/null
  meas tran light find v(qlight) at=$&when > /dev/null
  let light_kept = light ge 0.9 * supply
  let errors = errors + (light_kept & (loaded lt 0.9 * supply))
  let kept = kept + light_kept
  let k = k + 1
end

if kept eq 0
  echo "latch_loaded_write: the light latch kept no write"
  let errors = errors + 1
end
print errors
.endc
.end
