* sky130_dc_sc_lv__schmittinv_1: Y = !A, with hysteresis
* each stack is two series devices; the feedback pair from Y lifts NMID towards
* VPWR while Y is high and pulls PMID towards VGND while Y is low, so the input
* must pass beyond the plain inverter's trip point before Y moves
.SUBCKT sky130_dc_sc_lv__schmittinv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
* pull-down stack
MMN1 NMID A VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.74 l=0.15
MMN2 Y A NMID VNB sky130_fd_pr__nfet_01v8_lvt m=3 w=0.74 l=0.15
* pull-up stack
MMP1 PMID A VPWR VPB sky130_fd_pr__pfet_01v8 m=2 w=1.12 l=0.15
MMP2 Y A PMID VPB sky130_fd_pr__pfet_01v8 m=2 w=1.12 l=0.15
* feedback pair
MMN3 VPWR Y NMID VNB sky130_fd_pr__nfet_01v8_lvt m=3 w=0.74 l=0.15
MMP3 VGND Y PMID VPB sky130_fd_pr__pfet_01v8 m=3 w=1.12 l=0.15
.ENDS sky130_dc_sc_lv__schmittinv_1
