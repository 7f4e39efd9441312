* pattern.sp : 64-cycle write-and-MAC pattern on the whole column
* ----------------------------------------------------------------------------
* Typed out by tools/pattern.py from seed 20261223; edit the script, not this file.

.param vdd=1.2
.param fclk=20e6
.param tper={1/fclk}
.param thigh={tper/2}
.param tstart=20.0n
.param tstop={tstart+71*tper}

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
vin1  in1_src 0 pwl(0 {0*vdd} {tstart+9*tper+0.2n} {0*vdd} {tstart+9*tper+0.3n} {1*vdd} {tstart+11*tper+0.2n} {1*vdd}
+ {tstart+11*tper+0.3n} {0*vdd} {tstart+14*tper+0.2n} {0*vdd} {tstart+14*tper+0.3n} {1*vdd} {tstart+21*tper+0.2n} {1*vdd}
+ {tstart+21*tper+0.3n} {0*vdd} {tstart+24*tper+0.2n} {0*vdd} {tstart+24*tper+0.3n} {1*vdd} {tstart+26*tper+0.2n} {1*vdd}
+ {tstart+26*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+31*tper+0.2n} {1*vdd}
+ {tstart+31*tper+0.3n} {0*vdd} {tstart+33*tper+0.2n} {0*vdd} {tstart+33*tper+0.3n} {1*vdd} {tstart+34*tper+0.2n} {1*vdd}
+ {tstart+34*tper+0.3n} {0*vdd} {tstart+36*tper+0.2n} {0*vdd} {tstart+36*tper+0.3n} {1*vdd} {tstart+41*tper+0.2n} {1*vdd}
+ {tstart+41*tper+0.3n} {0*vdd} {tstart+42*tper+0.2n} {0*vdd} {tstart+42*tper+0.3n} {1*vdd} {tstart+44*tper+0.2n} {1*vdd}
+ {tstart+44*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+47*tper+0.2n} {0*vdd} {tstart+47*tper+0.3n} {1*vdd} {tstart+50*tper+0.2n} {1*vdd}
+ {tstart+50*tper+0.3n} {0*vdd} {tstart+51*tper+0.2n} {0*vdd} {tstart+51*tper+0.3n} {1*vdd} {tstart+53*tper+0.2n} {1*vdd}
+ {tstart+53*tper+0.3n} {0*vdd} {tstart+54*tper+0.2n} {0*vdd} {tstart+54*tper+0.3n} {1*vdd} {tstart+55*tper+0.2n} {1*vdd}
+ {tstart+55*tper+0.3n} {0*vdd} {tstart+56*tper+0.2n} {0*vdd} {tstart+56*tper+0.3n} {1*vdd} {tstart+58*tper+0.2n} {1*vdd}
+ {tstart+58*tper+0.3n} {0*vdd} {tstart+59*tper+0.2n} {0*vdd} {tstart+59*tper+0.3n} {1*vdd} {tstart+63*tper+0.2n} {1*vdd}
+ {tstart+63*tper+0.3n} {0*vdd} {tstart+65*tper+0.2n} {0*vdd} {tstart+65*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd} {tstart+68*tper+0.2n} {1*vdd}
+ {tstart+68*tper+0.3n} {0*vdd})
xbin1 in1 in1_src vdrv 0 sg13g2_buf_1
vin2  in2_src 0 pwl(0 {0*vdd} {tstart+8*tper+0.2n} {0*vdd} {tstart+8*tper+0.3n} {1*vdd} {tstart+12*tper+0.2n} {1*vdd}
+ {tstart+12*tper+0.3n} {0*vdd} {tstart+13*tper+0.2n} {0*vdd} {tstart+13*tper+0.3n} {1*vdd} {tstart+15*tper+0.2n} {1*vdd}
+ {tstart+15*tper+0.3n} {0*vdd} {tstart+16*tper+0.2n} {0*vdd} {tstart+16*tper+0.3n} {1*vdd} {tstart+17*tper+0.2n} {1*vdd}
+ {tstart+17*tper+0.3n} {0*vdd} {tstart+18*tper+0.2n} {0*vdd} {tstart+18*tper+0.3n} {1*vdd} {tstart+19*tper+0.2n} {1*vdd}
+ {tstart+19*tper+0.3n} {0*vdd} {tstart+20*tper+0.2n} {0*vdd} {tstart+20*tper+0.3n} {1*vdd} {tstart+22*tper+0.2n} {1*vdd}
+ {tstart+22*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+26*tper+0.2n} {1*vdd}
+ {tstart+26*tper+0.3n} {0*vdd} {tstart+29*tper+0.2n} {0*vdd} {tstart+29*tper+0.3n} {1*vdd} {tstart+32*tper+0.2n} {1*vdd}
+ {tstart+32*tper+0.3n} {0*vdd} {tstart+38*tper+0.2n} {0*vdd} {tstart+38*tper+0.3n} {1*vdd} {tstart+39*tper+0.2n} {1*vdd}
+ {tstart+39*tper+0.3n} {0*vdd} {tstart+41*tper+0.2n} {0*vdd} {tstart+41*tper+0.3n} {1*vdd} {tstart+44*tper+0.2n} {1*vdd}
+ {tstart+44*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+47*tper+0.2n} {0*vdd} {tstart+47*tper+0.3n} {1*vdd} {tstart+49*tper+0.2n} {1*vdd}
+ {tstart+49*tper+0.3n} {0*vdd} {tstart+51*tper+0.2n} {0*vdd} {tstart+51*tper+0.3n} {1*vdd} {tstart+56*tper+0.2n} {1*vdd}
+ {tstart+56*tper+0.3n} {0*vdd} {tstart+61*tper+0.2n} {0*vdd} {tstart+61*tper+0.3n} {1*vdd} {tstart+63*tper+0.2n} {1*vdd}
+ {tstart+63*tper+0.3n} {0*vdd} {tstart+65*tper+0.2n} {0*vdd} {tstart+65*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd} {tstart+70*tper+0.2n} {1*vdd}
+ {tstart+70*tper+0.3n} {0*vdd})
xbin2 in2 in2_src vdrv 0 sg13g2_buf_1
vin3  in3_src 0 pwl(0 {0*vdd} {tstart+8*tper+0.2n} {0*vdd} {tstart+8*tper+0.3n} {1*vdd} {tstart+11*tper+0.2n} {1*vdd}
+ {tstart+11*tper+0.3n} {0*vdd} {tstart+14*tper+0.2n} {0*vdd} {tstart+14*tper+0.3n} {1*vdd} {tstart+19*tper+0.2n} {1*vdd}
+ {tstart+19*tper+0.3n} {0*vdd} {tstart+20*tper+0.2n} {0*vdd} {tstart+20*tper+0.3n} {1*vdd} {tstart+21*tper+0.2n} {1*vdd}
+ {tstart+21*tper+0.3n} {0*vdd} {tstart+24*tper+0.2n} {0*vdd} {tstart+24*tper+0.3n} {1*vdd} {tstart+26*tper+0.2n} {1*vdd}
+ {tstart+26*tper+0.3n} {0*vdd} {tstart+27*tper+0.2n} {0*vdd} {tstart+27*tper+0.3n} {1*vdd} {tstart+28*tper+0.2n} {1*vdd}
+ {tstart+28*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+31*tper+0.2n} {1*vdd}
+ {tstart+31*tper+0.3n} {0*vdd} {tstart+32*tper+0.2n} {0*vdd} {tstart+32*tper+0.3n} {1*vdd} {tstart+33*tper+0.2n} {1*vdd}
+ {tstart+33*tper+0.3n} {0*vdd} {tstart+36*tper+0.2n} {0*vdd} {tstart+36*tper+0.3n} {1*vdd} {tstart+40*tper+0.2n} {1*vdd}
+ {tstart+40*tper+0.3n} {0*vdd} {tstart+43*tper+0.2n} {0*vdd} {tstart+43*tper+0.3n} {1*vdd} {tstart+44*tper+0.2n} {1*vdd}
+ {tstart+44*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+49*tper+0.2n} {0*vdd} {tstart+49*tper+0.3n} {1*vdd} {tstart+50*tper+0.2n} {1*vdd}
+ {tstart+50*tper+0.3n} {0*vdd} {tstart+51*tper+0.2n} {0*vdd} {tstart+51*tper+0.3n} {1*vdd} {tstart+58*tper+0.2n} {1*vdd}
+ {tstart+58*tper+0.3n} {0*vdd} {tstart+59*tper+0.2n} {0*vdd} {tstart+59*tper+0.3n} {1*vdd} {tstart+60*tper+0.2n} {1*vdd}
+ {tstart+60*tper+0.3n} {0*vdd} {tstart+62*tper+0.2n} {0*vdd} {tstart+62*tper+0.3n} {1*vdd} {tstart+63*tper+0.2n} {1*vdd}
+ {tstart+63*tper+0.3n} {0*vdd} {tstart+65*tper+0.2n} {0*vdd} {tstart+65*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd})
xbin3 in3 in3_src vdrv 0 sg13g2_buf_1
vin4  in4_src 0 pwl(0 {0*vdd} {tstart+8*tper+0.2n} {0*vdd} {tstart+8*tper+0.3n} {1*vdd} {tstart+12*tper+0.2n} {1*vdd}
+ {tstart+12*tper+0.3n} {0*vdd} {tstart+13*tper+0.2n} {0*vdd} {tstart+13*tper+0.3n} {1*vdd} {tstart+21*tper+0.2n} {1*vdd}
+ {tstart+21*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+25*tper+0.2n} {1*vdd}
+ {tstart+25*tper+0.3n} {0*vdd} {tstart+26*tper+0.2n} {0*vdd} {tstart+26*tper+0.3n} {1*vdd} {tstart+28*tper+0.2n} {1*vdd}
+ {tstart+28*tper+0.3n} {0*vdd} {tstart+30*tper+0.2n} {0*vdd} {tstart+30*tper+0.3n} {1*vdd} {tstart+33*tper+0.2n} {1*vdd}
+ {tstart+33*tper+0.3n} {0*vdd} {tstart+36*tper+0.2n} {0*vdd} {tstart+36*tper+0.3n} {1*vdd} {tstart+40*tper+0.2n} {1*vdd}
+ {tstart+40*tper+0.3n} {0*vdd} {tstart+42*tper+0.2n} {0*vdd} {tstart+42*tper+0.3n} {1*vdd} {tstart+44*tper+0.2n} {1*vdd}
+ {tstart+44*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+48*tper+0.2n} {0*vdd} {tstart+48*tper+0.3n} {1*vdd} {tstart+49*tper+0.2n} {1*vdd}
+ {tstart+49*tper+0.3n} {0*vdd} {tstart+50*tper+0.2n} {0*vdd} {tstart+50*tper+0.3n} {1*vdd} {tstart+52*tper+0.2n} {1*vdd}
+ {tstart+52*tper+0.3n} {0*vdd} {tstart+54*tper+0.2n} {0*vdd} {tstart+54*tper+0.3n} {1*vdd} {tstart+55*tper+0.2n} {1*vdd}
+ {tstart+55*tper+0.3n} {0*vdd} {tstart+56*tper+0.2n} {0*vdd} {tstart+56*tper+0.3n} {1*vdd} {tstart+57*tper+0.2n} {1*vdd}
+ {tstart+57*tper+0.3n} {0*vdd} {tstart+59*tper+0.2n} {0*vdd} {tstart+59*tper+0.3n} {1*vdd} {tstart+61*tper+0.2n} {1*vdd}
+ {tstart+61*tper+0.3n} {0*vdd} {tstart+62*tper+0.2n} {0*vdd} {tstart+62*tper+0.3n} {1*vdd} {tstart+63*tper+0.2n} {1*vdd}
+ {tstart+63*tper+0.3n} {0*vdd} {tstart+65*tper+0.2n} {0*vdd} {tstart+65*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd} {tstart+70*tper+0.2n} {1*vdd}
+ {tstart+70*tper+0.3n} {0*vdd})
xbin4 in4 in4_src vdrv 0 sg13g2_buf_1
vin5  in5_src 0 pwl(0 {0*vdd} {tstart+8*tper+0.2n} {0*vdd} {tstart+8*tper+0.3n} {1*vdd} {tstart+12*tper+0.2n} {1*vdd}
+ {tstart+12*tper+0.3n} {0*vdd} {tstart+13*tper+0.2n} {0*vdd} {tstart+13*tper+0.3n} {1*vdd} {tstart+17*tper+0.2n} {1*vdd}
+ {tstart+17*tper+0.3n} {0*vdd} {tstart+18*tper+0.2n} {0*vdd} {tstart+18*tper+0.3n} {1*vdd} {tstart+19*tper+0.2n} {1*vdd}
+ {tstart+19*tper+0.3n} {0*vdd} {tstart+20*tper+0.2n} {0*vdd} {tstart+20*tper+0.3n} {1*vdd} {tstart+21*tper+0.2n} {1*vdd}
+ {tstart+21*tper+0.3n} {0*vdd} {tstart+22*tper+0.2n} {0*vdd} {tstart+22*tper+0.3n} {1*vdd} {tstart+25*tper+0.2n} {1*vdd}
+ {tstart+25*tper+0.3n} {0*vdd} {tstart+29*tper+0.2n} {0*vdd} {tstart+29*tper+0.3n} {1*vdd} {tstart+30*tper+0.2n} {1*vdd}
+ {tstart+30*tper+0.3n} {0*vdd} {tstart+36*tper+0.2n} {0*vdd} {tstart+36*tper+0.3n} {1*vdd} {tstart+37*tper+0.2n} {1*vdd}
+ {tstart+37*tper+0.3n} {0*vdd} {tstart+38*tper+0.2n} {0*vdd} {tstart+38*tper+0.3n} {1*vdd} {tstart+39*tper+0.2n} {1*vdd}
+ {tstart+39*tper+0.3n} {0*vdd} {tstart+40*tper+0.2n} {0*vdd} {tstart+40*tper+0.3n} {1*vdd} {tstart+41*tper+0.2n} {1*vdd}
+ {tstart+41*tper+0.3n} {0*vdd} {tstart+42*tper+0.2n} {0*vdd} {tstart+42*tper+0.3n} {1*vdd} {tstart+44*tper+0.2n} {1*vdd}
+ {tstart+44*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+47*tper+0.2n} {0*vdd} {tstart+47*tper+0.3n} {1*vdd} {tstart+49*tper+0.2n} {1*vdd}
+ {tstart+49*tper+0.3n} {0*vdd} {tstart+51*tper+0.2n} {0*vdd} {tstart+51*tper+0.3n} {1*vdd} {tstart+53*tper+0.2n} {1*vdd}
+ {tstart+53*tper+0.3n} {0*vdd} {tstart+54*tper+0.2n} {0*vdd} {tstart+54*tper+0.3n} {1*vdd} {tstart+56*tper+0.2n} {1*vdd}
+ {tstart+56*tper+0.3n} {0*vdd} {tstart+57*tper+0.2n} {0*vdd} {tstart+57*tper+0.3n} {1*vdd} {tstart+58*tper+0.2n} {1*vdd}
+ {tstart+58*tper+0.3n} {0*vdd} {tstart+59*tper+0.2n} {0*vdd} {tstart+59*tper+0.3n} {1*vdd} {tstart+64*tper+0.2n} {1*vdd}
+ {tstart+64*tper+0.3n} {0*vdd} {tstart+65*tper+0.2n} {0*vdd} {tstart+65*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd} {tstart+69*tper+0.2n} {1*vdd}
+ {tstart+69*tper+0.3n} {0*vdd})
xbin5 in5 in5_src vdrv 0 sg13g2_buf_1
vin6  in6_src 0 pwl(0 {0*vdd} {tstart+7*tper+0.2n} {0*vdd} {tstart+7*tper+0.3n} {1*vdd} {tstart+8*tper+0.2n} {1*vdd}
+ {tstart+8*tper+0.3n} {0*vdd} {tstart+9*tper+0.2n} {0*vdd} {tstart+9*tper+0.3n} {1*vdd} {tstart+11*tper+0.2n} {1*vdd}
+ {tstart+11*tper+0.3n} {0*vdd} {tstart+12*tper+0.2n} {0*vdd} {tstart+12*tper+0.3n} {1*vdd} {tstart+13*tper+0.2n} {1*vdd}
+ {tstart+13*tper+0.3n} {0*vdd} {tstart+14*tper+0.2n} {0*vdd} {tstart+14*tper+0.3n} {1*vdd} {tstart+17*tper+0.2n} {1*vdd}
+ {tstart+17*tper+0.3n} {0*vdd} {tstart+18*tper+0.2n} {0*vdd} {tstart+18*tper+0.3n} {1*vdd} {tstart+20*tper+0.2n} {1*vdd}
+ {tstart+20*tper+0.3n} {0*vdd} {tstart+22*tper+0.2n} {0*vdd} {tstart+22*tper+0.3n} {1*vdd} {tstart+23*tper+0.2n} {1*vdd}
+ {tstart+23*tper+0.3n} {0*vdd} {tstart+24*tper+0.2n} {0*vdd} {tstart+24*tper+0.3n} {1*vdd} {tstart+25*tper+0.2n} {1*vdd}
+ {tstart+25*tper+0.3n} {0*vdd} {tstart+26*tper+0.2n} {0*vdd} {tstart+26*tper+0.3n} {1*vdd} {tstart+29*tper+0.2n} {1*vdd}
+ {tstart+29*tper+0.3n} {0*vdd} {tstart+33*tper+0.2n} {0*vdd} {tstart+33*tper+0.3n} {1*vdd} {tstart+34*tper+0.2n} {1*vdd}
+ {tstart+34*tper+0.3n} {0*vdd} {tstart+36*tper+0.2n} {0*vdd} {tstart+36*tper+0.3n} {1*vdd} {tstart+39*tper+0.2n} {1*vdd}
+ {tstart+39*tper+0.3n} {0*vdd} {tstart+42*tper+0.2n} {0*vdd} {tstart+42*tper+0.3n} {1*vdd} {tstart+44*tper+0.2n} {1*vdd}
+ {tstart+44*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+47*tper+0.2n} {0*vdd} {tstart+47*tper+0.3n} {1*vdd} {tstart+48*tper+0.2n} {1*vdd}
+ {tstart+48*tper+0.3n} {0*vdd} {tstart+50*tper+0.2n} {0*vdd} {tstart+50*tper+0.3n} {1*vdd} {tstart+53*tper+0.2n} {1*vdd}
+ {tstart+53*tper+0.3n} {0*vdd} {tstart+54*tper+0.2n} {0*vdd} {tstart+54*tper+0.3n} {1*vdd} {tstart+55*tper+0.2n} {1*vdd}
+ {tstart+55*tper+0.3n} {0*vdd} {tstart+57*tper+0.2n} {0*vdd} {tstart+57*tper+0.3n} {1*vdd} {tstart+58*tper+0.2n} {1*vdd}
+ {tstart+58*tper+0.3n} {0*vdd} {tstart+59*tper+0.2n} {0*vdd} {tstart+59*tper+0.3n} {1*vdd} {tstart+60*tper+0.2n} {1*vdd}
+ {tstart+60*tper+0.3n} {0*vdd} {tstart+61*tper+0.2n} {0*vdd} {tstart+61*tper+0.3n} {1*vdd} {tstart+63*tper+0.2n} {1*vdd}
+ {tstart+63*tper+0.3n} {0*vdd} {tstart+65*tper+0.2n} {0*vdd} {tstart+65*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd} {tstart+70*tper+0.2n} {1*vdd}
+ {tstart+70*tper+0.3n} {0*vdd})
xbin6 in6 in6_src vdrv 0 sg13g2_buf_1
vin7  in7_src 0 pwl(0 {0*vdd} {tstart+7*tper+0.2n} {0*vdd} {tstart+7*tper+0.3n} {1*vdd} {tstart+11*tper+0.2n} {1*vdd}
+ {tstart+11*tper+0.3n} {0*vdd} {tstart+13*tper+0.2n} {0*vdd} {tstart+13*tper+0.3n} {1*vdd} {tstart+15*tper+0.2n} {1*vdd}
+ {tstart+15*tper+0.3n} {0*vdd} {tstart+16*tper+0.2n} {0*vdd} {tstart+16*tper+0.3n} {1*vdd} {tstart+19*tper+0.2n} {1*vdd}
+ {tstart+19*tper+0.3n} {0*vdd} {tstart+20*tper+0.2n} {0*vdd} {tstart+20*tper+0.3n} {1*vdd} {tstart+21*tper+0.2n} {1*vdd}
+ {tstart+21*tper+0.3n} {0*vdd} {tstart+23*tper+0.2n} {0*vdd} {tstart+23*tper+0.3n} {1*vdd} {tstart+26*tper+0.2n} {1*vdd}
+ {tstart+26*tper+0.3n} {0*vdd} {tstart+29*tper+0.2n} {0*vdd} {tstart+29*tper+0.3n} {1*vdd} {tstart+30*tper+0.2n} {1*vdd}
+ {tstart+30*tper+0.3n} {0*vdd} {tstart+32*tper+0.2n} {0*vdd} {tstart+32*tper+0.3n} {1*vdd} {tstart+33*tper+0.2n} {1*vdd}
+ {tstart+33*tper+0.3n} {0*vdd} {tstart+36*tper+0.2n} {0*vdd} {tstart+36*tper+0.3n} {1*vdd} {tstart+37*tper+0.2n} {1*vdd}
+ {tstart+37*tper+0.3n} {0*vdd} {tstart+38*tper+0.2n} {0*vdd} {tstart+38*tper+0.3n} {1*vdd} {tstart+40*tper+0.2n} {1*vdd}
+ {tstart+40*tper+0.3n} {0*vdd} {tstart+42*tper+0.2n} {0*vdd} {tstart+42*tper+0.3n} {1*vdd} {tstart+43*tper+0.2n} {1*vdd}
+ {tstart+43*tper+0.3n} {0*vdd} {tstart+45*tper+0.2n} {0*vdd} {tstart+45*tper+0.3n} {1*vdd} {tstart+46*tper+0.2n} {1*vdd}
+ {tstart+46*tper+0.3n} {0*vdd} {tstart+47*tper+0.2n} {0*vdd} {tstart+47*tper+0.3n} {1*vdd} {tstart+53*tper+0.2n} {1*vdd}
+ {tstart+53*tper+0.3n} {0*vdd} {tstart+54*tper+0.2n} {0*vdd} {tstart+54*tper+0.3n} {1*vdd} {tstart+56*tper+0.2n} {1*vdd}
+ {tstart+56*tper+0.3n} {0*vdd} {tstart+57*tper+0.2n} {0*vdd} {tstart+57*tper+0.3n} {1*vdd} {tstart+58*tper+0.2n} {1*vdd}
+ {tstart+58*tper+0.3n} {0*vdd} {tstart+61*tper+0.2n} {0*vdd} {tstart+61*tper+0.3n} {1*vdd} {tstart+63*tper+0.2n} {1*vdd}
+ {tstart+63*tper+0.3n} {0*vdd} {tstart+64*tper+0.2n} {0*vdd} {tstart+64*tper+0.3n} {1*vdd} {tstart+66*tper+0.2n} {1*vdd}
+ {tstart+66*tper+0.3n} {0*vdd} {tstart+67*tper+0.2n} {0*vdd} {tstart+67*tper+0.3n} {1*vdd} {tstart+70*tper+0.2n} {1*vdd}
+ {tstart+70*tper+0.3n} {0*vdd})
xbin7 in7 in7_src vdrv 0 sg13g2_buf_1
vwwl1 wwl1_src 0 pwl(0 0 {tstart+0*tper+0.5n} {0*vdd} {tstart+0*tper+0.6n} {1*vdd} {tstart+0*tper+4.5n} {1*vdd}
+ {tstart+0*tper+4.6n} {0*vdd} {tstart+15*tper+0.5n} {0*vdd} {tstart+15*tper+0.6n} {1*vdd} {tstart+15*tper+4.5n} {1*vdd}
+ {tstart+15*tper+4.6n} {0*vdd} {tstart+17*tper+0.5n} {0*vdd} {tstart+17*tper+0.6n} {1*vdd} {tstart+17*tper+4.5n} {1*vdd}
+ {tstart+17*tper+4.6n} {0*vdd} {tstart+26*tper+0.5n} {0*vdd} {tstart+26*tper+0.6n} {1*vdd} {tstart+26*tper+4.5n} {1*vdd}
+ {tstart+26*tper+4.6n} {0*vdd} {tstart+30*tper+0.5n} {0*vdd} {tstart+30*tper+0.6n} {1*vdd} {tstart+30*tper+4.5n} {1*vdd}
+ {tstart+30*tper+4.6n} {0*vdd} {tstart+37*tper+0.5n} {0*vdd} {tstart+37*tper+0.6n} {1*vdd} {tstart+37*tper+4.5n} {1*vdd}
+ {tstart+37*tper+4.6n} {0*vdd} {tstart+55*tper+0.5n} {0*vdd} {tstart+55*tper+0.6n} {1*vdd} {tstart+55*tper+4.5n} {1*vdd}
+ {tstart+55*tper+4.6n} {0*vdd} {tstart+57*tper+0.5n} {0*vdd} {tstart+57*tper+0.6n} {1*vdd} {tstart+57*tper+4.5n} {1*vdd}
+ {tstart+57*tper+4.6n} {0*vdd} {tstart+59*tper+0.5n} {0*vdd} {tstart+59*tper+0.6n} {1*vdd} {tstart+59*tper+4.5n} {1*vdd}
+ {tstart+59*tper+4.6n} {0*vdd} {tstart+68*tper+0.5n} {0*vdd} {tstart+68*tper+0.6n} {1*vdd} {tstart+68*tper+4.5n} {1*vdd}
+ {tstart+68*tper+4.6n} {0*vdd})
xbwwl1 wwl1 wwl1_src vdrv 0 sg13g2_buf_1
vwwl2 wwl2_src 0 pwl(0 0 {tstart+1*tper+0.5n} {0*vdd} {tstart+1*tper+0.6n} {1*vdd} {tstart+1*tper+4.5n} {1*vdd}
+ {tstart+1*tper+4.6n} {0*vdd} {tstart+22*tper+0.5n} {0*vdd} {tstart+22*tper+0.6n} {1*vdd} {tstart+22*tper+4.5n} {1*vdd}
+ {tstart+22*tper+4.6n} {0*vdd} {tstart+25*tper+0.5n} {0*vdd} {tstart+25*tper+0.6n} {1*vdd} {tstart+25*tper+4.5n} {1*vdd}
+ {tstart+25*tper+4.6n} {0*vdd} {tstart+27*tper+0.5n} {0*vdd} {tstart+27*tper+0.6n} {1*vdd} {tstart+27*tper+4.5n} {1*vdd}
+ {tstart+27*tper+4.6n} {0*vdd} {tstart+28*tper+0.5n} {0*vdd} {tstart+28*tper+0.6n} {1*vdd} {tstart+28*tper+4.5n} {1*vdd}
+ {tstart+28*tper+4.6n} {0*vdd} {tstart+36*tper+0.5n} {0*vdd} {tstart+36*tper+0.6n} {1*vdd} {tstart+36*tper+4.5n} {1*vdd}
+ {tstart+36*tper+4.6n} {0*vdd} {tstart+40*tper+0.5n} {0*vdd} {tstart+40*tper+0.6n} {1*vdd} {tstart+40*tper+4.5n} {1*vdd}
+ {tstart+40*tper+4.6n} {0*vdd} {tstart+41*tper+0.5n} {0*vdd} {tstart+41*tper+0.6n} {1*vdd} {tstart+41*tper+4.5n} {1*vdd}
+ {tstart+41*tper+4.6n} {0*vdd} {tstart+42*tper+0.5n} {0*vdd} {tstart+42*tper+0.6n} {1*vdd} {tstart+42*tper+4.5n} {1*vdd}
+ {tstart+42*tper+4.6n} {0*vdd} {tstart+43*tper+0.5n} {0*vdd} {tstart+43*tper+0.6n} {1*vdd} {tstart+43*tper+4.5n} {1*vdd}
+ {tstart+43*tper+4.6n} {0*vdd} {tstart+50*tper+0.5n} {0*vdd} {tstart+50*tper+0.6n} {1*vdd} {tstart+50*tper+4.5n} {1*vdd}
+ {tstart+50*tper+4.6n} {0*vdd} {tstart+56*tper+0.5n} {0*vdd} {tstart+56*tper+0.6n} {1*vdd} {tstart+56*tper+4.5n} {1*vdd}
+ {tstart+56*tper+4.6n} {0*vdd} {tstart+61*tper+0.5n} {0*vdd} {tstart+61*tper+0.6n} {1*vdd} {tstart+61*tper+4.5n} {1*vdd}
+ {tstart+61*tper+4.6n} {0*vdd} {tstart+66*tper+0.5n} {0*vdd} {tstart+66*tper+0.6n} {1*vdd} {tstart+66*tper+4.5n} {1*vdd}
+ {tstart+66*tper+4.6n} {0*vdd})
xbwwl2 wwl2 wwl2_src vdrv 0 sg13g2_buf_1
vwwl3 wwl3_src 0 pwl(0 0 {tstart+2*tper+0.5n} {0*vdd} {tstart+2*tper+0.6n} {1*vdd} {tstart+2*tper+4.5n} {1*vdd}
+ {tstart+2*tper+4.6n} {0*vdd} {tstart+9*tper+0.5n} {0*vdd} {tstart+9*tper+0.6n} {1*vdd} {tstart+9*tper+4.5n} {1*vdd}
+ {tstart+9*tper+4.6n} {0*vdd} {tstart+16*tper+0.5n} {0*vdd} {tstart+16*tper+0.6n} {1*vdd} {tstart+16*tper+4.5n} {1*vdd}
+ {tstart+16*tper+4.6n} {0*vdd} {tstart+18*tper+0.5n} {0*vdd} {tstart+18*tper+0.6n} {1*vdd} {tstart+18*tper+4.5n} {1*vdd}
+ {tstart+18*tper+4.6n} {0*vdd} {tstart+24*tper+0.5n} {0*vdd} {tstart+24*tper+0.6n} {1*vdd} {tstart+24*tper+4.5n} {1*vdd}
+ {tstart+24*tper+4.6n} {0*vdd} {tstart+29*tper+0.5n} {0*vdd} {tstart+29*tper+0.6n} {1*vdd} {tstart+29*tper+4.5n} {1*vdd}
+ {tstart+29*tper+4.6n} {0*vdd} {tstart+44*tper+0.5n} {0*vdd} {tstart+44*tper+0.6n} {1*vdd} {tstart+44*tper+4.5n} {1*vdd}
+ {tstart+44*tper+4.6n} {0*vdd} {tstart+53*tper+0.5n} {0*vdd} {tstart+53*tper+0.6n} {1*vdd} {tstart+53*tper+4.5n} {1*vdd}
+ {tstart+53*tper+4.6n} {0*vdd} {tstart+54*tper+0.5n} {0*vdd} {tstart+54*tper+0.6n} {1*vdd} {tstart+54*tper+4.5n} {1*vdd}
+ {tstart+54*tper+4.6n} {0*vdd} {tstart+60*tper+0.5n} {0*vdd} {tstart+60*tper+0.6n} {1*vdd} {tstart+60*tper+4.5n} {1*vdd}
+ {tstart+60*tper+4.6n} {0*vdd})
xbwwl3 wwl3 wwl3_src vdrv 0 sg13g2_buf_1
vwwl4 wwl4_src 0 pwl(0 0 {tstart+3*tper+0.5n} {0*vdd} {tstart+3*tper+0.6n} {1*vdd} {tstart+3*tper+4.5n} {1*vdd}
+ {tstart+3*tper+4.6n} {0*vdd} {tstart+8*tper+0.5n} {0*vdd} {tstart+8*tper+0.6n} {1*vdd} {tstart+8*tper+4.5n} {1*vdd}
+ {tstart+8*tper+4.6n} {0*vdd} {tstart+13*tper+0.5n} {0*vdd} {tstart+13*tper+0.6n} {1*vdd} {tstart+13*tper+4.5n} {1*vdd}
+ {tstart+13*tper+4.6n} {0*vdd} {tstart+19*tper+0.5n} {0*vdd} {tstart+19*tper+0.6n} {1*vdd} {tstart+19*tper+4.5n} {1*vdd}
+ {tstart+19*tper+4.6n} {0*vdd} {tstart+31*tper+0.5n} {0*vdd} {tstart+31*tper+0.6n} {1*vdd} {tstart+31*tper+4.5n} {1*vdd}
+ {tstart+31*tper+4.6n} {0*vdd} {tstart+38*tper+0.5n} {0*vdd} {tstart+38*tper+0.6n} {1*vdd} {tstart+38*tper+4.5n} {1*vdd}
+ {tstart+38*tper+4.6n} {0*vdd} {tstart+46*tper+0.5n} {0*vdd} {tstart+46*tper+0.6n} {1*vdd} {tstart+46*tper+4.5n} {1*vdd}
+ {tstart+46*tper+4.6n} {0*vdd} {tstart+48*tper+0.5n} {0*vdd} {tstart+48*tper+0.6n} {1*vdd} {tstart+48*tper+4.5n} {1*vdd}
+ {tstart+48*tper+4.6n} {0*vdd} {tstart+62*tper+0.5n} {0*vdd} {tstart+62*tper+0.6n} {1*vdd} {tstart+62*tper+4.5n} {1*vdd}
+ {tstart+62*tper+4.6n} {0*vdd})
xbwwl4 wwl4 wwl4_src vdrv 0 sg13g2_buf_1
vwwl5 wwl5_src 0 pwl(0 0 {tstart+4*tper+0.5n} {0*vdd} {tstart+4*tper+0.6n} {1*vdd} {tstart+4*tper+4.5n} {1*vdd}
+ {tstart+4*tper+4.6n} {0*vdd} {tstart+7*tper+0.5n} {0*vdd} {tstart+7*tper+0.6n} {1*vdd} {tstart+7*tper+4.5n} {1*vdd}
+ {tstart+7*tper+4.6n} {0*vdd} {tstart+12*tper+0.5n} {0*vdd} {tstart+12*tper+0.6n} {1*vdd} {tstart+12*tper+4.5n} {1*vdd}
+ {tstart+12*tper+4.6n} {0*vdd} {tstart+35*tper+0.5n} {0*vdd} {tstart+35*tper+0.6n} {1*vdd} {tstart+35*tper+4.5n} {1*vdd}
+ {tstart+35*tper+4.6n} {0*vdd} {tstart+52*tper+0.5n} {0*vdd} {tstart+52*tper+0.6n} {1*vdd} {tstart+52*tper+4.5n} {1*vdd}
+ {tstart+52*tper+4.6n} {0*vdd} {tstart+69*tper+0.5n} {0*vdd} {tstart+69*tper+0.6n} {1*vdd} {tstart+69*tper+4.5n} {1*vdd}
+ {tstart+69*tper+4.6n} {0*vdd})
xbwwl5 wwl5 wwl5_src vdrv 0 sg13g2_buf_1
vwwl6 wwl6_src 0 pwl(0 0 {tstart+5*tper+0.5n} {0*vdd} {tstart+5*tper+0.6n} {1*vdd} {tstart+5*tper+4.5n} {1*vdd}
+ {tstart+5*tper+4.6n} {0*vdd} {tstart+10*tper+0.5n} {0*vdd} {tstart+10*tper+0.6n} {1*vdd} {tstart+10*tper+4.5n} {1*vdd}
+ {tstart+10*tper+4.6n} {0*vdd} {tstart+11*tper+0.5n} {0*vdd} {tstart+11*tper+0.6n} {1*vdd} {tstart+11*tper+4.5n} {1*vdd}
+ {tstart+11*tper+4.6n} {0*vdd} {tstart+14*tper+0.5n} {0*vdd} {tstart+14*tper+0.6n} {1*vdd} {tstart+14*tper+4.5n} {1*vdd}
+ {tstart+14*tper+4.6n} {0*vdd} {tstart+20*tper+0.5n} {0*vdd} {tstart+20*tper+0.6n} {1*vdd} {tstart+20*tper+4.5n} {1*vdd}
+ {tstart+20*tper+4.6n} {0*vdd} {tstart+21*tper+0.5n} {0*vdd} {tstart+21*tper+0.6n} {1*vdd} {tstart+21*tper+4.5n} {1*vdd}
+ {tstart+21*tper+4.6n} {0*vdd} {tstart+23*tper+0.5n} {0*vdd} {tstart+23*tper+0.6n} {1*vdd} {tstart+23*tper+4.5n} {1*vdd}
+ {tstart+23*tper+4.6n} {0*vdd} {tstart+33*tper+0.5n} {0*vdd} {tstart+33*tper+0.6n} {1*vdd} {tstart+33*tper+4.5n} {1*vdd}
+ {tstart+33*tper+4.6n} {0*vdd} {tstart+58*tper+0.5n} {0*vdd} {tstart+58*tper+0.6n} {1*vdd} {tstart+58*tper+4.5n} {1*vdd}
+ {tstart+58*tper+4.6n} {0*vdd} {tstart+64*tper+0.5n} {0*vdd} {tstart+64*tper+0.6n} {1*vdd} {tstart+64*tper+4.5n} {1*vdd}
+ {tstart+64*tper+4.6n} {0*vdd} {tstart+67*tper+0.5n} {0*vdd} {tstart+67*tper+0.6n} {1*vdd} {tstart+67*tper+4.5n} {1*vdd}
+ {tstart+67*tper+4.6n} {0*vdd} {tstart+70*tper+0.5n} {0*vdd} {tstart+70*tper+0.6n} {1*vdd} {tstart+70*tper+4.5n} {1*vdd}
+ {tstart+70*tper+4.6n} {0*vdd})
xbwwl6 wwl6 wwl6_src vdrv 0 sg13g2_buf_1
vwwl7 wwl7_src 0 pwl(0 0 {tstart+6*tper+0.5n} {0*vdd} {tstart+6*tper+0.6n} {1*vdd} {tstart+6*tper+4.5n} {1*vdd}
+ {tstart+6*tper+4.6n} {0*vdd} {tstart+32*tper+0.5n} {0*vdd} {tstart+32*tper+0.6n} {1*vdd} {tstart+32*tper+4.5n} {1*vdd}
+ {tstart+32*tper+4.6n} {0*vdd} {tstart+34*tper+0.5n} {0*vdd} {tstart+34*tper+0.6n} {1*vdd} {tstart+34*tper+4.5n} {1*vdd}
+ {tstart+34*tper+4.6n} {0*vdd} {tstart+39*tper+0.5n} {0*vdd} {tstart+39*tper+0.6n} {1*vdd} {tstart+39*tper+4.5n} {1*vdd}
+ {tstart+39*tper+4.6n} {0*vdd} {tstart+45*tper+0.5n} {0*vdd} {tstart+45*tper+0.6n} {1*vdd} {tstart+45*tper+4.5n} {1*vdd}
+ {tstart+45*tper+4.6n} {0*vdd} {tstart+47*tper+0.5n} {0*vdd} {tstart+47*tper+0.6n} {1*vdd} {tstart+47*tper+4.5n} {1*vdd}
+ {tstart+47*tper+4.6n} {0*vdd} {tstart+49*tper+0.5n} {0*vdd} {tstart+49*tper+0.6n} {1*vdd} {tstart+49*tper+4.5n} {1*vdd}
+ {tstart+49*tper+4.6n} {0*vdd} {tstart+51*tper+0.5n} {0*vdd} {tstart+51*tper+0.6n} {1*vdd} {tstart+51*tper+4.5n} {1*vdd}
+ {tstart+51*tper+4.6n} {0*vdd} {tstart+63*tper+0.5n} {0*vdd} {tstart+63*tper+0.6n} {1*vdd} {tstart+63*tper+4.5n} {1*vdd}
+ {tstart+63*tper+4.6n} {0*vdd} {tstart+65*tper+0.5n} {0*vdd} {tstart+65*tper+0.6n} {1*vdd} {tstart+65*tper+4.5n} {1*vdd}
+ {tstart+65*tper+4.6n} {0*vdd})
xbwwl7 wwl7 wwl7_src vdrv 0 sg13g2_buf_1
vwd   wd_src 0 pwl(0 {1*vdd} {tstart+5*tper+0.1n} {1*vdd} {tstart+5*tper+0.2n} {0*vdd} {tstart+6*tper+0.1n} {0*vdd}
+ {tstart+6*tper+0.2n} {1*vdd} {tstart+11*tper+0.1n} {1*vdd} {tstart+11*tper+0.2n} {0*vdd} {tstart+12*tper+0.1n} {0*vdd}
+ {tstart+12*tper+0.2n} {1*vdd} {tstart+16*tper+0.1n} {1*vdd} {tstart+16*tper+0.2n} {0*vdd} {tstart+17*tper+0.1n} {0*vdd}
+ {tstart+17*tper+0.2n} {1*vdd} {tstart+20*tper+0.1n} {1*vdd} {tstart+20*tper+0.2n} {0*vdd} {tstart+22*tper+0.1n} {0*vdd}
+ {tstart+22*tper+0.2n} {1*vdd} {tstart+26*tper+0.1n} {1*vdd} {tstart+26*tper+0.2n} {0*vdd} {tstart+27*tper+0.1n} {0*vdd}
+ {tstart+27*tper+0.2n} {1*vdd} {tstart+31*tper+0.1n} {1*vdd} {tstart+31*tper+0.2n} {0*vdd} {tstart+32*tper+0.1n} {0*vdd}
+ {tstart+32*tper+0.2n} {1*vdd} {tstart+39*tper+0.1n} {1*vdd} {tstart+39*tper+0.2n} {0*vdd} {tstart+40*tper+0.1n} {0*vdd}
+ {tstart+40*tper+0.2n} {1*vdd} {tstart+46*tper+0.1n} {1*vdd} {tstart+46*tper+0.2n} {0*vdd} {tstart+47*tper+0.1n} {0*vdd}
+ {tstart+47*tper+0.2n} {1*vdd} {tstart+48*tper+0.1n} {1*vdd} {tstart+48*tper+0.2n} {0*vdd} {tstart+49*tper+0.1n} {0*vdd}
+ {tstart+49*tper+0.2n} {1*vdd} {tstart+63*tper+0.1n} {1*vdd} {tstart+63*tper+0.2n} {0*vdd} {tstart+64*tper+0.1n} {0*vdd}
+ {tstart+64*tper+0.2n} {1*vdd} {tstart+66*tper+0.1n} {1*vdd} {tstart+66*tper+0.2n} {0*vdd} {tstart+67*tper+0.1n} {0*vdd}
+ {tstart+67*tper+0.2n} {1*vdd})
xbwd  wd wd_src vdrv 0 sg13g2_buf_1

* test lines idle, trim at the nominal code 8 with HALF off
vtest_src test_src 0 dc {0*vdd}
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
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) i(vdd) v(fref) v(tref) v(thighref) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata pattern.out v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) i(vdd) v(fref) v(tref) v(thighref)
.endc

.end
