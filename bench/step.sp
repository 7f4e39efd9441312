* step.sp : 40 MS/s code steps in test mode on the whole column
* ----------------------------------------------------------------------------
* Typed out by tools/step.py from its code sequence; edit the script, not this file.
* Each code is first held for four cycles, which gives slice 7's nd and cgd
* their settled values, then the sequence runs with a new code every cycle.

.param vdd=1.2
.param fclk=40e6
.param tper={1/fclk}
.param thigh={tper/2}
.param tstart=20.0n
.param tstop={tstart+36*tper}

* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance, drawn from the column supply
ibias vdd ibias 8u
ribias vdd ibias 10meg

* conversion clock, low for settle and reset, high for evaluation
* A cycle starts on the falling edge, where the host launches its lines.
vclk  clk_src 0 pulse(0 {vdd} {tstart+tper-thigh} 100p 100p {thigh-100p} {tper})
xbclk clk clk_src vdrv 0 sg13g2_buf_4

* host lines through kit buffers
vin1  in1_src 0 pwl(0 {0*vdd} {tstart+6*tper+0.2n} {0*vdd} {tstart+6*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+33*tper+0.2n} {1*vdd}
+ {tstart+33*tper+0.3n} {0*vdd} {tstart+34*tper+0.2n} {0*vdd} {tstart+34*tper+0.3n} {1*vdd})
xbin1 in1 in1_src vdrv 0 sg13g2_buf_1
vin2  in2_src 0 pwl(0 {0*vdd} {tstart+6*tper+0.2n} {0*vdd} {tstart+6*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+33*tper+0.2n} {1*vdd}
+ {tstart+33*tper+0.3n} {0*vdd} {tstart+34*tper+0.2n} {0*vdd} {tstart+34*tper+0.3n} {1*vdd})
xbin2 in2 in2_src vdrv 0 sg13g2_buf_1
vin3  in3_src 0 pwl(0 {0*vdd} {tstart+6*tper+0.2n} {0*vdd} {tstart+6*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+33*tper+0.2n} {1*vdd}
+ {tstart+33*tper+0.3n} {0*vdd} {tstart+34*tper+0.2n} {0*vdd} {tstart+34*tper+0.3n} {1*vdd})
xbin3 in3 in3_src vdrv 0 sg13g2_buf_1
vin4  in4_src 0 pwl(0 {0*vdd} {tstart+10*tper+0.2n} {0*vdd} {tstart+10*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+32*tper+0.2n} {1*vdd}
+ {tstart+32*tper+0.3n} {0*vdd} {tstart+34*tper+0.2n} {0*vdd} {tstart+34*tper+0.3n} {1*vdd})
xbin4 in4 in4_src vdrv 0 sg13g2_buf_1
vin5  in5_src 0 pwl(0 {0*vdd} {tstart+10*tper+0.2n} {0*vdd} {tstart+10*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+32*tper+0.2n} {1*vdd}
+ {tstart+32*tper+0.3n} {0*vdd} {tstart+34*tper+0.2n} {0*vdd} {tstart+34*tper+0.3n} {1*vdd})
xbin5 in5 in5_src vdrv 0 sg13g2_buf_1
vin6  in6_src 0 pwl(0 {0*vdd} {tstart+14*tper+0.2n} {0*vdd} {tstart+14*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+27*tper+0.2n} {1*vdd}
+ {tstart+27*tper+0.3n} {0*vdd} {tstart+28*tper+0.2n} {0*vdd} {tstart+28*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+32*tper+0.2n} {1*vdd}
+ {tstart+32*tper+0.3n} {0*vdd} {tstart+34*tper+0.2n} {0*vdd} {tstart+34*tper+0.3n} {1*vdd})
xbin6 in6 in6_src vdrv 0 sg13g2_buf_1
vin7  in7_src 0 pwl(0 {0*vdd} {tstart+18*tper+0.2n} {0*vdd} {tstart+18*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+24*tper+0.2n} {0*vdd} {tstart+24*tper+0.3n} {1*vdd} {tstart+25*tper+0.2n} {1*vdd}
+ {tstart+25*tper+0.3n} {0*vdd} {tstart+26*tper+0.2n} {0*vdd} {tstart+26*tper+0.3n} {1*vdd} {tstart+27*tper+0.2n} {1*vdd}
+ {tstart+27*tper+0.3n} {0*vdd} {tstart+28*tper+0.2n} {0*vdd} {tstart+28*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+32*tper+0.2n} {1*vdd}
+ {tstart+32*tper+0.3n} {0*vdd} {tstart+35*tper+0.2n} {0*vdd} {tstart+35*tper+0.3n} {1*vdd})
xbin7 in7 in7_src vdrv 0 sg13g2_buf_1

* write lines unused
vheld_low_src held_low_src 0 dc 0
xbheld_low held_low held_low_src vdrv 0 sg13g2_buf_1
vtie_wwl1 wwl1 held_low 0
vtie_wwl2 wwl2 held_low 0
vtie_wwl3 wwl3 held_low 0
vtie_wwl4 wwl4 held_low 0
vtie_wwl5 wwl5 held_low 0
vtie_wwl6 wwl6 held_low 0
vtie_wwl7 wwl7 held_low 0
vtie_wd wd held_low 0

* test mode, trim at the nominal code 8 with HALF off
vtest_src test_src 0 dc {1*vdd}
xbtest test test_src vdrv 0 sg13g2_buf_1
vrep_src rep_src 0 dc {0*vdd}
xbrep rep rep_src vdrv 0 sg13g2_buf_1
vpaden_src paden_src 0 dc {0*vdd}
xbpaden paden paden_src vdrv 0 sg13g2_buf_1
vtrim3_src trim3_src 0 dc {1*vdd}
xbtrim3 trim3 trim3_src vdrv 0 sg13g2_buf_1
vtrim2_src trim2_src 0 dc {0*vdd}
xbtrim2 trim2 trim2_src vdrv 0 sg13g2_buf_1
vtrim1_src trim1_src 0 dc {0*vdd}
xbtrim1 trim1 trim1_src vdrv 0 sg13g2_buf_1
vtrim0_src trim0_src 0 dc {0*vdd}
xbtrim0 trim0 trim0_src vdrv 0 sg13g2_buf_1
vhalf_src half_src 0 dc {0*vdd}
xbhalf half half_src vdrv 0 sg13g2_buf_1
* pad and ESD capacitance
cpad  pad 0 2p

xcol vdd 0 ibias clk pad paden in1 in2 in3 in4 in5 in6 in7
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wd test rep trim3 trim2 trim1 trim0 half
+ t1 t2 t3 t4 t5 t6 t7 tarcol_column
* host capture load
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f
ct7 t7 0 5f

* defined start for the storage and output latches
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
+ v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
+ v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
+ v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
+ v(t1)=0 v(xcol.xout1.tb)={vdd}
+ v(t2)=0 v(xcol.xout2.tb)={vdd}
+ v(t3)=0 v(xcol.xout3.tb)={vdd}
+ v(t4)=0 v(xcol.xout4.tb)={vdd}
+ v(t5)=0 v(xcol.xout5.tb)={vdd}
+ v(t6)=0 v(xcol.xout6.tb)={vdd}
+ v(t7)=0 v(xcol.xout7.tb)={vdd}

* reference levels for the checker
vfref fref 0 {fclk/1e6}
vtref tref 0 {tstart/1n}
vthighref thighref 0 {thigh/1n}

.include $ROOT/netlist/tarcol_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.tran 1n {tstop}

.control
set num_threads=1
option method=gear reltol=1e-3
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) i(vdd) v(fref) v(tref) v(thighref) v(xcol.xslice7.nd) v(xcol.xslice7.cgd) v(xcol.col) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata step.out v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) i(vdd) v(fref) v(tref) v(thighref) v(xcol.xslice7.nd) v(xcol.xslice7.cgd) v(xcol.col)
.endc

.end
