* Type I at C 1.20 and R 0.60 with its mcon, written by hand as the second simulation of the engine and the direct bench
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@EXTRACTED@/sky130_fd_sc_hd__nand2_4.spice"
.include "@EXTRACTED@/sky130_fd_sc_hd__inv_4.spice"
.temp 25

* MET1 AT 0.14 UM
* From the tech LEF: RPERSQ 0.125 ohm, CPERSQDIST 25.7784e-6 pF/um2 and EDGECAPACITANCE 40.567e-6 pF/um per edge.
.param r_per_um={0.125 / 0.14 * 0.60}
.param c_per_um={(25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12 * 1.20}
.param length=100

* MCON FROM LI1 TO MET1
* One cut at each wire end, RESISTANCE 9.30 ohm in the tech LEF, not scaled.
.param r_mcon=9.30

* 100 um wire as five pi sections between its two mcon
.subckt wire100 a b gnd
rva a n0 {r_mcon}
r1 n0 n1 {r_per_um * length / 5}
r2 n1 n2 {r_per_um * length / 5}
r3 n2 n3 {r_per_um * length / 5}
r4 n3 n4 {r_per_um * length / 5}
r5 n4 n5 {r_per_um * length / 5}
rvb n5 b {r_mcon}
c0 n0 gnd {c_per_um * length / 10}
c1 n1 gnd {c_per_um * length / 5}
c2 n2 gnd {c_per_um * length / 5}
c3 n3 gnd {c_per_um * length / 5}
c4 n4 gnd {c_per_um * length / 5}
c5 n5 gnd {c_per_um * length / 10}
.ends wire100

* RING
vdd vdd 0 1.8
ven en 0 pwl(0 0 10p 0 20p 1.8)
x1 en b1 0 0 vdd vdd y1 sky130_fd_sc_hd__nand2_4
x2 a2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_4
x3 a3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_4
x4 a4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_4
x5 a5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_4
xw1 y1 a2 0 wire100
xw2 y2 a3 0 wire100
xw3 y3 a4 0 wire100
xw4 y4 a5 0 wire100
xw5 y5 b1 0 wire100

* RISING CROSSINGS OF THE NAND OUTPUT
.save v(y1)
.tran @STEP@ @STOP@ 0 @STEP@
.meas tran rise1 when v(y1)=0.9 rise=1
.meas tran rise2 when v(y1)=0.9 rise=2
.meas tran rise3 when v(y1)=0.9 rise=3
.meas tran rise4 when v(y1)=0.9 rise=4
.meas tran rise5 when v(y1)=0.9 rise=5
.meas tran rise6 when v(y1)=0.9 rise=6
.meas tran rise7 when v(y1)=0.9 rise=7
.meas tran rise8 when v(y1)=0.9 rise=8
.meas tran rise9 when v(y1)=0.9 rise=9
.meas tran rise10 when v(y1)=0.9 rise=10
.meas tran rise11 when v(y1)=0.9 rise=11
.end
