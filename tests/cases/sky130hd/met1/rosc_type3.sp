* Ring oscillator type III: nand2_4 enable stage and four inv_4, 1000 um met1 stage wires at 2x width
* Each wirco_wire line is a stage wire. The deck builder replaces it by five pi sections
* with values from the tech LEF (width_x counts multiples of the layer's minimum width).
.subckt rosc_type3 en y1 VPWR VGND
x1 en b1 VGND VGND VPWR VPWR y1 sky130_fd_sc_hd__nand2_4
x2 a2 VGND VGND VPWR VPWR y2 sky130_fd_sc_hd__inv_4
x3 a3 VGND VGND VPWR VPWR y3 sky130_fd_sc_hd__inv_4
x4 a4 VGND VGND VPWR VPWR y4 sky130_fd_sc_hd__inv_4
x5 a5 VGND VGND VPWR VPWR y5 sky130_fd_sc_hd__inv_4
xwire1 y1 a2 VGND wirco_wire layer=met1 length_um=1000 width_x=2
xwire2 y2 a3 VGND wirco_wire layer=met1 length_um=1000 width_x=2
xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=1000 width_x=2
xwire4 y4 a5 VGND wirco_wire layer=met1 length_um=1000 width_x=2
xwire5 y5 b1 VGND wirco_wire layer=met1 length_um=1000 width_x=2
.ends rosc_type3
