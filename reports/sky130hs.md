Written by make qa (datumcheck qa/sky130hs.toml) on commit 29b5ac6.

# datumcheck on sky130_fd_sc_hs

`datumcheck qa/sky130hs.toml --report build/qa/sky130hs` exited with 1: 3 findings in 3 of 390 cells, 44 items not checked, checks grid.

| Check | Rule | Findings | Limit from |
| --- | --- | --- | --- |
| grid | grid.pin | 3 | $FLOW_HOME/platforms/sky130hs/make_tracks.tcl:1 |

## grid.pin, first 3 of 3

| Cell | x | y | Measured | Limit | Message |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hs__dlymetal6s2s_1 | 0.245 | 1.665 | 0.005 | 0.24 | pin A li1 centre x 0.245 is 0.005 from the column at 0.24 (offset 0.24, pitch 0.48 on line 1) |
| sky130_fd_sc_hs__dlymetal6s4s_1 | 0.245 | 1.665 | 0.005 | 0.24 | pin A li1 centre x 0.245 is 0.005 from the column at 0.24 (offset 0.24, pitch 0.48 on line 1) |
| sky130_fd_sc_hs__dlymetal6s6s_1 | 0.245 | 1.665 | 0.005 | 0.24 | pin A li1 centre x 0.245 is 0.005 from the column at 0.24 (offset 0.24, pitch 0.48 on line 1) |

## Not checked

| Check | Reason | Items | First |
| --- | --- | --- | --- |
| grid | no li1 label 67/5 of this name | 44 | sky130_fd_sc_hs__a221o_4 pin X |
