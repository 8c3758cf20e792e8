* schmitt_edge: output edges of schmittinv_1 against inv_1 under a slow input
* both cells share A, which rises from 0 to vdd in 3.333 us (2 us from 20 to
* 80%) and later falls as slowly, and each has 2.321 fF on Y. the figures are
* the 20 to 80% transition of each output, falling as A rises and rising as
* A falls, and the ratio of the Schmitt's to the inverter's on each edge.
* each output must start and end within 10% of vdd, be within 10% of 0 before
* A falls and cross half the supply once on each edge, or the bench prints no
* figure

.param ramp=3.333u
.param settle=10u
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam settle={settle}

vsup vsup 0 {vdd}
va a 0 pwl(0 0 1u 0 {1u + ramp} {vdd} {1u + ramp + settle} {vdd} {1u + 2 * ramp + settle} 0)
xschmitt a 0 0 vsup vsup yschmitt sky130_dc_sc_lv__schmittinv_1
xinv a 0 0 vsup vsup yinv sky130_dc_sc_lv__inv_1
cschmitt yschmitt 0 2.321f
cinv yinv 0 2.321f

.control
let step = 2n
let falling = 1u + ramp + settle
let finish = falling + ramp + settle
let upper = 0.8 * supply
let lower = 0.2 * supply
let half = supply / 2
tran $&step $&finish 0 $&step

* a failed measure keeps -1 or the wrong rail, which stops the figures. meas
* output goes to /dev/null, because signoff would take it for a figure
let measured = 1
foreach cell schmitt inv
  let fall_{$cell} = -1
  let rise_{$cell} = -1
  let first = 0
  let low = supply
  let last = 0
  meas tran fall_{$cell} trig v(y{$cell}) val=$&upper fall=1 targ v(y{$cell}) val=$&lower fall=1 > /dev/null
  meas tran rise_{$cell} trig v(y{$cell}) val=$&lower rise=1 td=$&falling targ v(y{$cell}) val=$&upper rise=1 td=$&falling > /dev/null
  meas tran first find v(y{$cell}) at=0 > /dev/null
  meas tran low find v(y{$cell}) at=$&falling > /dev/null
  meas tran last find v(y{$cell}) at=$&finish > /dev/null

  let above = v(y{$cell}) gt half
  let count = length(above)
  let flips = above[1,count - 1] - above[0,count - 2]
  let crossings = floor(mean(abs(flips)) * (count - 1) + 0.5)
  let rails = (first ge 0.9 * supply) & (low le 0.1 * supply) & (last ge 0.9 * supply)
  let good = rails & (crossings eq 2) & (fall_{$cell} gt 0) & (rise_{$cell} gt 0)
  if good eq 0
    echo "schmitt_edge: no edges of $cell; Y from $&first V to $&low V and back to $&last V, $&crossings crossings"
  end
  let measured = measured & good
end

if measured
  let schmitt_fall_ns = fall_schmitt * 1e9
  let inv_fall_ns = fall_inv * 1e9
  let schmitt_rise_ns = rise_schmitt * 1e9
  let inv_rise_ns = rise_inv * 1e9
  let fall_ratio = fall_schmitt / fall_inv
  let rise_ratio = rise_schmitt / rise_inv
  print schmitt_fall_ns inv_fall_ns fall_ratio schmitt_rise_ns inv_rise_ns rise_ratio
end
.endc
.end
