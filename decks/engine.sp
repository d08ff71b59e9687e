* wirco engine: @CELL@ at @SECTION@, @SUPPLY@ V, @TEMP@ C
@MODELS@
.include "@NETLIST@"
.temp @TEMP@

* SUPPLY AND ENABLE
* The enable rises after the operating point, so the ring starts from a settled state.
vdd vdd 0 @SUPPLY@
ven en 0 pwl(0 0 10p 0 20p @SUPPLY@)

xosc en probe vdd 0 @CELL@

.save v(probe)
.end
