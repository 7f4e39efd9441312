* ----------------------------------------------------------------------------
* column_standin.spice : behavioural column for the sweep test
* ----------------------------------------------------------------------------
* Test input, not a circuit of the product. T_j is high when the pad current
* exceeds a known trip current, scaled by the applied trim code as the ladder
* would scale it: trip_j x (1 + 0.02 (code + half/2 - 8)).

.subckt standin_cell VSS
rq  q  VSS 1meg
rqb qb VSS 1meg
* the sink the bench reads for its bias fingerprint
vg  g  VSS 0.6
vd  d  VSS 0.4
xmsink d g VSS VSS sg13_lv_nmos w=1u l=1u
.ends standin_cell

.subckt standin_out VSS
rtb tb VSS 1meg
.ends standin_out

.subckt tarcol_column VDD VSS IBIAS CLK PAD PADEN
+ IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WD TEST REP
+ TRIM3 TRIM2 TRIM1 TRIM0 HALF
+ T1 T2 T3 T4 T5 T6 T7

* nodes the bench gives initial conditions
xcell1 VSS standin_cell
xcell2 VSS standin_cell
xcell3 VSS standin_cell
xcell4 VSS standin_cell
xcell5 VSS standin_cell
xcell6 VSS standin_cell
xcell7 VSS standin_cell
xout1 VSS standin_out
xout2 VSS standin_out
xout3 VSS standin_out
xout4 VSS standin_out
xout5 VSS standin_out
xout6 VSS standin_out
xout7 VSS standin_out
rbias IBIAS VSS 50k

* bias lines the bench reads for its fingerprint
vvbn  vbn VSS 0.45
vvbp  vbp VSS 0.52
rclk  CLK VSS 1meg

* pad held at 0.6 V while enabled; the ammeter reads the tester's current
vpad  padx VSS 0.6
vamm  padm PAD 0
spad  padm padx PADEN VSS padswitch
.model padswitch sw vt=0.6 vh=0.05 ron=10 roff=1e12

* applied code, read from the pins
bcode code VSS v = 8*(v(TRIM3) > 0.6) + 4*(v(TRIM2) > 0.6) + 2*(v(TRIM1) > 0.6)
+ + (v(TRIM0) > 0.6) + 0.5*(v(HALF) > 0.6)
bscale scale VSS v = 1 + 0.02*(v(code) - 8)

* comparators, trip currents 0.61, 1.43, 2.52, 3.47, 4.56, 5.38, 6.59 x 8 uA
bt1 t1r VSS v = 1.2*(i(vamm) > 0.61*8u*v(scale))
bt2 t2r VSS v = 1.2*(i(vamm) > 1.43*8u*v(scale))
bt3 t3r VSS v = 1.2*(i(vamm) > 2.52*8u*v(scale))
bt4 t4r VSS v = 1.2*(i(vamm) > 3.47*8u*v(scale))
bt5 t5r VSS v = 1.2*(i(vamm) > 4.56*8u*v(scale))
bt6 t6r VSS v = 1.2*(i(vamm) > 5.38*8u*v(scale))
bt7 t7r VSS v = 1.2*(i(vamm) > 6.59*8u*v(scale))
rt1 t1r T1 1k
rt2 t2r T2 1k
rt3 t3r T3 1k
rt4 t4r T4 1k
rt5 t5r T5 1k
rt6 t6r T6 1k
rt7 t7r T7 1k

.ends tarcol_column
