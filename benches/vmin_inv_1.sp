* vmin_inv_1: least supply at which inv_1 keeps its function
* each input level is driven at its rail; the supply is swept down in 10 mV
* steps and the figure is the lowest supply of the unbroken passing run from vdd

.param supply={vdd}
.csparam top={vdd}
vsup vsup 0 {supply}
vlow low 0 0
x0 low 0 0 vsup vsup y0 sky130_dc_sc_lv__inv_1
x1 vsup 0 0 vsup vsup y1 sky130_dc_sc_lv__inv_1

.control
dc vsup 0.01 $&top 0.01
let supply = v(vsup)
let pass = (v(y0) ge 0.9 * supply) & (v(y1) le 0.1 * supply)
let count = length(supply)
let k = count - 1
let least = supply[k]
while k ge 0
  if pass[k] eq 0
    break
  end
  let least = supply[k]
  let k = k - 1
end
if pass[count - 1] eq 0
  echo "vmin_inv_1 fails at the full supply"
  let least = 1
end
let supply_mv = floor(least * 1000 + 0.5)
print supply_mv
.endc
.end
