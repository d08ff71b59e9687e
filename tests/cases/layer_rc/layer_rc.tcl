# Minimum-width wires of the kit's nominal tech LEF at C_si 1.20, R_si 0.60 x nominal
# met1 is scaled from 0.8929 ohm/um and 0.08474 fF/um, the others are rounded to 6 digits
# -resistance in kohm/um, -capacitance in pF/um
set_layer_rc -layer li1 -resistance 4.51765e-02 -capacitance 1.05218e-04
set_layer_rc -layer met1 -resistance 5.3574e-04 -capacitance 1.01688e-04
set_layer_rc -layer met2 -resistance 5.35714e-04 -capacitance 9.34679e-05
set_layer_rc -layer met3 -resistance 9.40000e-05 -capacitance 1.02828e-04
set_layer_rc -layer met4 -resistance 9.40000e-05 -capacitance 9.10519e-05
set_layer_rc -layer met5 -resistance 1.06875e-05 -capacitance 1.05378e-04
