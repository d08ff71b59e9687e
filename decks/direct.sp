* wirco direct run: @CELL@ with the played-back layer RC, tt at 1.8 V and 25 C
@MODELS@
@CELLS@
.temp 25

* SUPPLY AND ENABLE
vdd vdd 0 1.8
ven en 0 pwl(0 0 10p 0 20p 1.8)

* OSCILLATOR
@SUBCIRCUIT@
xosc en probe vdd 0 @CELL@

* PERIODS
.save v(probe)
.tran @TRAN@
@MEASURES@
.end
