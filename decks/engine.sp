* wirco engine: @CELL@ at tt, 1.8 V, 25 C
@MODELS@
.include "@NETLIST@"
.temp 25

* SUPPLY AND ENABLE
* The enable rises after the operating point, so the ring starts from a settled state.
vdd vdd 0 1.8
ven en 0 pwl(0 0 10p 0 20p 1.8)

xosc en probe vdd 0 @CELL@

.save v(probe)
.end
