* sky130_dc_sc_lv__dlxtp_1: positive latch, Q follows D while GATE is high
* D drives a clocked inverter onto X; X drives XB, which feeds the keeper, and
* a separate inverter drives Q, so the load on Q never reaches the loop
.SUBCKT sky130_dc_sc_lv__dlxtp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* gate complement
MMN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
* input clocked inverter, on while GATE is high, clock devices at the rails
MMN1 N1 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMN2 X D N1 VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMP1 P1 GN VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
MMP2 X D P1 VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
* keeper clocked inverter from XB, on while GATE is low
MMN3 N2 GN VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMN4 X XB N2 VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMP3 P2 GATE VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
MMP4 X XB P2 VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
* keeper feed
MMN5 XB X VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMP5 XB X VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
* output inverter
MMN6 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt m=1 w=0.42 l=0.15
MMP6 Q X VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.67 l=0.15
.ENDS sky130_dc_sc_lv__dlxtp_1
