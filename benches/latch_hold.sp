* latch_hold: dlxtp_1 keeps a stored 1 and a stored 0 for 100 us with GATE low
* while D toggles every 1 us. every 1 us interval in which Q leaves the stored
* rail by more than 10% of vdd is an error

.param stored=1
.param toggle=1u
.csparam supply={vdd}
.csparam toggle={toggle}

vsup vsup 0 {vdd}
vg gate 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vd d 0 pulse({stored * vdd} {(1 - stored) * vdd} 2u 10n 10n {toggle - 10n} {2 * toggle})
x0 d gate 0 0 vsup vsup q sky130_dc_sc_lv__dlxtp_1
cq q 0 5f

.control
* meas output goes to /dev/null, because signoff would take every sample
* it prints for a figure
let errors = 0
let samples = 100
let first = 2 * toggle
let finish = first + (samples + 1) * toggle
let step = toggle / 100
let limit = toggle / 20
let stored = 1

while stored ge 0
  alterparam stored = $&stored
  reset
  tran $&step $&finish 0 $&limit
  let bound = supply * (stored * 0.9 + (1 - stored) * 0.1)
  let k = 0
  while k lt samples
    let start = first + k * toggle
    let stop = start + toggle

    * min and max over an interval past the data give 0 without failing, so
    * the sample at its end must exist. a failed measure keeps the wrong rail
    * and counts as an error.
    let sample = (1 - stored) * supply
    let extreme = sample
    meas tran sample find v(q) at=$&stop > /dev/null
    if stored eq 1
      meas tran extreme min v(q) from=$&start to=$&stop > /dev/null
      let errors = errors + ((sample lt bound) | (extreme lt bound))
    else
      meas tran extreme max v(q) from=$&start to=$&stop > /dev/null
      let errors = errors + ((sample gt bound) | (extreme gt bound))
    end
    let k = k + 1
  end
  let stored = stored - 1
end

print errors
.endc
.end
