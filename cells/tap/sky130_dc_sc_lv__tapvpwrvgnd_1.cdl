* sky130_dc_sc_lv__tapvpwrvgnd_1: ties the substrate to VGND and the nwell to VPWR
.SUBCKT sky130_dc_sc_lv__tapvpwrvgnd_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS sky130_dc_sc_lv__tapvpwrvgnd_1
