* tap_tie: the tap cell ties its wells and must not join its rails
* its extracted netlist holds only rail capacitance, so the figure is the
* static current drawn from VPWR into the cell, which a bridged rail would raise

vsup vpwr 0 {vdd}
x0 0 vpwr sky130_dc_sc_lv__tapvpwrvgnd_1

.control
op
let supply_pa = abs(i(vsup)) * 1e12
print supply_pa
.endc
.end
