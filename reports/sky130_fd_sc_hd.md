Written by make qa (datumcheck qa/sky130_fd_sc_hd.toml) on commit 29b5ac6.

# datumcheck on sky130_fd_sc_hd

`datumcheck qa/sky130_fd_sc_hd.toml --report build/qa/sky130_fd_sc_hd` exited with 1: 1127 findings in 319 of 437 cells, 6 items not checked, checks grid.

| Check | Rule | Findings | Limit from |
| --- | --- | --- | --- |
| grid | grid.height | 4 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:47 |
| grid | grid.outline | 10 | qa/sky130_fd_sc_hd.toml:6 |
| grid | grid.pin | 1109 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:69 |
| grid | grid.vertex | 4 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:29 |

## grid.height, first 4 of 4

| Cell | x | y | Measured | Limit | Message |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 0 | 0 | 2.72 | 5.44 | outline height 2.720 is not the site height 5.44 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 | 0 | 2.72 | 5.44 | outline height 2.720 is not the site height 5.44 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 0 | 0 | 2.72 | 5.44 | outline height 2.720 is not the site height 5.44 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 0 | 0 | 2.72 | 5.44 | outline height 2.720 is not the site height 5.44 |

## grid.outline, first 5 of 10

| Cell | x | y | Measured | Limit | Message |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__fill_1 |  |  |  | [236, 0] | no shape on the outline layer 236/0 |
| sky130_fd_sc_hd__fill_2 |  |  |  | [236, 0] | no shape on the outline layer 236/0 |
| sky130_fd_sc_hd__fill_4 |  |  |  | [236, 0] | no shape on the outline layer 236/0 |
| sky130_fd_sc_hd__fill_8 |  |  |  | [236, 0] | no shape on the outline layer 236/0 |
| sky130_fd_sc_hd__probec_p_8 |  |  |  | [236, 0] | no shape on the outline layer 236/0 |

## grid.pin, first 5 of 1109

| Cell | x | y | Measured | Limit | Message |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2111o_4 | 3.92 | 1.19 | 0.01 | 0.23 | pin A1 li1 centre x 3.920 is 0.010 from the column at 3.91 (offset 0.23, pitch 0.46 on line 68) |
| sky130_fd_sc_hd__a2111o_4 | 4.845 | 1.19 | 0.015 | 0.23 | pin A2 li1 centre x 4.845 is 0.015 from the column at 4.83 (offset 0.23, pitch 0.46 on line 68) |
| sky130_fd_sc_hd__a2111o_4 | 2.54 | 1.19 | 0.01 | 0.23 | pin B1 li1 centre x 2.540 is 0.010 from the column at 2.53 (offset 0.23, pitch 0.46 on line 68) |
| sky130_fd_sc_hd__a2111o_4 | 7.61 | 0.85 | 0.02 | 0.23 | pin X li1 centre x 7.610 is 0.020 from the column at 7.59 (offset 0.23, pitch 0.46 on line 68) |
| sky130_fd_sc_hd__a2111oi_4 | 6.225 | 1.19 | 0.015 | 0.23 | pin A1 li1 centre x 6.225 is 0.015 from the column at 6.21 (offset 0.23, pitch 0.46 on line 68) |

## grid.vertex, first 4 of 4

| Cell | x | y | Measured | Limit | Message |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2111oi_1 | 1.975 | -0.067 | 0.002 | 0.005 | vertex (1.975, -0.067) on layer 122/16 is off the 0.005 grid |
| sky130_fd_sc_hd__a2111oi_1 | 1.975 | 0.103 | 0.002 | 0.005 | vertex (1.975, 0.103) on layer 122/16 is off the 0.005 grid |
| sky130_fd_sc_hd__a2111oi_1 | 2.145 | 0.103 | 0.002 | 0.005 | vertex (2.145, 0.103) on layer 122/16 is off the 0.005 grid |
| sky130_fd_sc_hd__a2111oi_1 | 2.145 | -0.067 | 0.002 | 0.005 | vertex (2.145, -0.067) on layer 122/16 is off the 0.005 grid |

## Not checked

| Check | Reason | Items | First |
| --- | --- | --- | --- |
| grid | no li1 label 67/5 of this name | 5 | sky130_fd_sc_hd__a211oi_4 pin B1 |
| grid | no li1 pin shape 67/16 under its label | 1 | sky130_fd_sc_hd__dfbbp_1 pin RESET_B |
