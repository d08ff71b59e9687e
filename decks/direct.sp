* wirco direct run: @CELL@ with the played-back layer RC, @SECTION@ at @SUPPLY@ V and @TEMP@ C
@MODELS@
@CELLS@
.temp @TEMP@

* SUPPLY AND ENABLE
vdd vdd 0 @SUPPLY@
ven en 0 pwl(0 0 10p 0 20p @SUPPLY@)

* OSCILLATOR
@SUBCIRCUIT@
xosc en probe vdd 0 @CELL@

* PERIODS
.save v(probe)
.tran @TRAN@
@MEASURES@
.end
