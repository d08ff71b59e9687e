* wirco stand-in sample @SAMPLE@: four oscillator types at the hidden points, @SECTION@ at @SUPPLY@ V and @TEMP@ C
@MODELS@
.option seed=@SEED@
.temp @TEMP@

* SUPPLY AND ENABLE
* The enable rises after the operating point. Each oscillator takes it through a VCVS of its own,
* whose gain the control block sets to 1 for the oscillators of the group that runs and to 0 for the others.
vdd vdd 0 @SUPPLY@
ven en 0 pwl(0 0 10p 0 20p @SUPPLY@)

@OSCILLATORS@
@CELLS@
.control
version
@RUNS@
.endc
.end
