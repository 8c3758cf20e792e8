* vmin_schmittinv_1: least supply at which schmittinv_1 keeps its function
* and its hysteresis
* the supply is swept down from vdd in 10 mV steps and stops at the first
* failure. at each supply one cell with A at 0 must hold Y within 10% of vdd
* and one with A at vdd within 10% of 0, and the hysteresis from a DC curve
* of a third cell (benches/schmitt_curve.inc) must be at least 1 mV, below
* which the curve's rise is taken for solver noise. the figures are the least
* passing supply and the hysteresis there

.csparam top={vdd}
vsup vsup 0 {vdd}
x0 0 0 0 vsup vsup high sky130_dc_sc_lv__schmittinv_1
x1 vsup 0 0 vsup vsup low sky130_dc_sc_lv__schmittinv_1

* the curve's cell has a supply of its own, and vsup is at 0 during each
* sweep, because with the two cells above powered the sweep jumped off its
* curve at some supplies
vcurve vcurve 0 {vdd}
vy y 0 {vdd / 2}
hservo a 0 vy 1e15
x2 a 0 0 vcurve vcurve y sky130_dc_sc_lv__schmittinv_1

.control
let steps = floor(top * 100 + 0.5)
* 1000 mV stands unless the full supply passes
let least = 1
let held = 0
let points = 200
let k = 0
let invalid = 0

while k lt steps
  let level = floor(top * 100 + 0.5 - k) / 100
  let middle = level / 2
  alter vsup dc = $&level
  alter vcurve dc = $&level
  alter vy dc = $&middle
  op
  let pass = (v(high) ge 0.9 * level) & (v(low) le 0.1 * level)
  if pass eq 0
    break
  end

  alter vsup dc = 0
  .include $ROOT/benches/schmitt_curve.inc
  if invalid
    echo "vmin_schmittinv_1: the DC curve did not settle at $&level V, which counts as a failing supply"
    break
  end
  if hysteresis lt 1m
    break
  end

  let least = level
  let held = hysteresis
  let k = k + 1
end

if k eq 0
  echo "vmin_schmittinv_1 fails at the full supply"
end
let supply_mv = floor(least * 1000 + 0.5)
let hysteresis_mv = held * 1000
print supply_mv hysteresis_mv
.endc
.end
