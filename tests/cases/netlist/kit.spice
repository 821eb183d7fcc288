* stand-in for the kit's cell library
.subckt sky130_fd_sc_hd__conb_1_stub HI LO VGND VPWR
r1 HI VPWR 1
r2 LO VGND 1
.ends
.subckt sky130_fd_sc_hd__inv_1 A Y
r1 A Y 1
.ends
