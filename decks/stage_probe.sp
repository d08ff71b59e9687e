* Drive resistance, self load and pin capacitance of the oscillator cells
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@EXTRACTED@/sky130_fd_sc_hd__nand2_4.spice"
.include "@EXTRACTED@/sky130_fd_sc_hd__inv_4.spice"
.temp 25
.param vdd=1.8 cload=5f

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 100p 0 120p {vdd} 600p {vdd} 620p 0)

* DELAY INTO A LUMPED LOAD
* An inv_4 shapes the input edge so that the cells see a gate-driven slew.
xshape in 0 0 vdd vdd a sky130_fd_sc_hd__inv_4
xinv a 0 0 vdd vdd yinv sky130_fd_sc_hd__inv_4
cinv yinv 0 {cload}
xnand vdd a 0 0 vdd vdd ynand sky130_fd_sc_hd__nand2_4
cnand ynand 0 {cload}

* PIN CHARGE OVER A FULL SWING
vpin_inv_a pa 0 pwl(0 0 100p 0 300p {vdd})
xpa pa 0 0 vdd vdd ypa sky130_fd_sc_hd__inv_4
cpa ypa 0 10f
vpin_nand_b pb 0 pwl(0 0 100p 0 300p {vdd})
xpb vdd pb 0 0 vdd vdd ypb sky130_fd_sc_hd__nand2_4
cpb ypb 0 10f

.control
set num_threads=1
foreach load 5f 50f
  alterparam cload = $load
  reset
  tran 0.5p 1.2n
  meas tran inv_fall trig v(a) val=0.9 rise=1 targ v(yinv) val=0.9 fall=1
  meas tran inv_rise trig v(a) val=0.9 fall=1 targ v(yinv) val=0.9 rise=1
  meas tran nand_fall trig v(a) val=0.9 rise=1 targ v(ynand) val=0.9 fall=1
  meas tran nand_rise trig v(a) val=0.9 fall=1 targ v(ynand) val=0.9 rise=1
  meas tran q_inv_a integ i(vpin_inv_a) from=50p to=500p
  meas tran q_nand_b integ i(vpin_nand_b) from=50p to=500p
  echo "probe $load $&inv_fall $&inv_rise $&nand_fall $&nand_rise $&q_inv_a $&q_nand_b"
end
.endc
.end
