Written by make qa (datumcheck qa/sky130_dc_sc_lv.toml) on commit 29b5ac6.

# datumcheck on sky130_dc_sc_lv

`datumcheck qa/sky130_dc_sc_lv.toml --report build/qa/sky130_dc_sc_lv` exited with 0: 0 findings in 0 of 5 cells, 0 items not checked, checks grid.
