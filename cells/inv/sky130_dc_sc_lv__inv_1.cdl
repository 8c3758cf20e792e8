* sky130_dc_sc_lv__inv_1: Y = !A
.SUBCKT sky130_dc_sc_lv__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
.ENDS sky130_dc_sc_lv__inv_1
