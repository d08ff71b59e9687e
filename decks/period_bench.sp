* Period of @CELL@ by .meas, the second simulation of the engine's nominal run
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10p 0 20p {vdd})
xosc en probe vdd 0 @CELL@
.save v(probe)

* The step and the rising crossings are those of the engine's run.
.tran @STEP@ @STOP@ 0 @STEP@
.meas tran first_rise when v(probe)={vdd/2} rise=@FIRST@
.meas tran last_rise when v(probe)={vdd/2} rise=@LAST@
.meas tran period_ps param='(last_rise - first_rise) / @PERIODS@ * 1e12'
.end
