* mirror.sp : column node settling at the lowest column current
* ----------------------------------------------------------------------------

.param vdd=1.2

* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd ibias 8u
ribias vdd ibias 10meg

* conversion clock, 20 MS/s, falling at every multiple of 50 ns
vclk   clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xbclk  clk clk_src vdrv 0 sg13g2_buf_4

* host lines through kit buffers, launched on falling edges of CLK
* Nine units until 100 ns, two units (k = 0) until 450 ns with the replica on
* from 250 to 350 ns, then nine units again.
vin    in_src   0 pwl(0 {vdd} 100n {vdd} 100.1n 0 450n 0 450.1n {vdd})
vrep   rep_src  0 pwl(0 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0)
vlow   low_src  0 0
vhigh  high_src 0 {vdd}
xbin1  in1   in_src   vdrv 0 sg13g2_buf_1
xbin2  in2   in_src   vdrv 0 sg13g2_buf_1
xbin3  in3   in_src   vdrv 0 sg13g2_buf_1
xbin4  in4   in_src   vdrv 0 sg13g2_buf_1
xbin5  in5   in_src   vdrv 0 sg13g2_buf_1
xbin6  in6   in_src   vdrv 0 sg13g2_buf_1
xbin7  in7   in_src   vdrv 0 sg13g2_buf_1
xbrep  rep   rep_src  vdrv 0 sg13g2_buf_1
xbwwl  wwl   low_src  vdrv 0 sg13g2_buf_2
xbwd   wd    low_src  vdrv 0 sg13g2_buf_1
xbtest test  low_src  vdrv 0 sg13g2_buf_1
xbpad  paden low_src  vdrv 0 sg13g2_buf_1
xbt3   trim3 high_src vdrv 0 sg13g2_buf_1
xbt2   trim2 low_src  vdrv 0 sg13g2_buf_1
xbt1   trim1 low_src  vdrv 0 sg13g2_buf_1
xbt0   trim0 low_src  vdrv 0 sg13g2_buf_1
xbhalf half  low_src  vdrv 0 sg13g2_buf_1

* pad and ESD capacitance
cpad   pad 0 2p

xcol vdd 0 ibias clk pad paden in1 in2 in3 in4 in5 in6 in7
+ wwl wwl wwl wwl wwl wwl wwl wd test rep trim3 trim2 trim1 trim0 half
+ t1 t2 t3 t4 t5 t6 t7 tarcol_column

* every weight written 1, output latches cleared
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+   v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
+   v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
+   v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
+   v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+   v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
+   v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+   v(t1)=0 v(xcol.xout1.tb)={vdd} v(t2)=0 v(xcol.xout2.tb)={vdd}
+   v(t3)=0 v(xcol.xout3.tb)={vdd} v(t4)=0 v(xcol.xout4.tb)={vdd}
+   v(t5)=0 v(xcol.xout5.tb)={vdd} v(t6)=0 v(xcol.xout6.tb)={vdd}
+   v(t7)=0 v(xcol.xout7.tb)={vdd}

.include $ROOT/netlist/tarcol_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
option method=gear reltol=1e-4
* The input diode's own drain current follows COL as every copy leg's does;
* the extracted slice's devices carry no schematic names to probe.
save v(xcol.col) @n.xcol.xmirror.xmdio.nsg13_lv_pmos[ids]
tran 0.2n 575n
let icopy = @n.xcol.xmirror.xmdio.nsg13_lv_pmos[ids]

* static levels and the copy leg's own LSB
* Every level is read 23 ns after a falling edge of CLK, the end of the
* settle phase, so the slices' evaluation kick is at the same phase in each.
meas tran i_nine     find icopy      at=73n
meas tran i_two      find icopy      at=223n
meas tran i_half     find icopy      at=323n
meas tran i_two_end  find icopy      at=423n
meas tran i_nine_end find icopy      at=573n
meas tran col_nine   find v(xcol.col) at=73n
meas tran col_two    find v(xcol.col) at=223n
let lsb = (i_nine - i_two)/7
let lsb_ua = lsb*1e6
let col_two_v = col_two
let col_nine_v = col_nine
echo "lsb_ua = $&lsb_ua"
echo "col_two_v = $&col_two_v"
echo "col_nine_v = $&col_nine_v"

* residue 23 ns after each step, from the IN edge at the buffer inputs
meas tran i_down23   find icopy      at=123n
meas tran i_up23     find icopy      at=473n
let residue_lsb = (i_down23 - i_two)/lsb
let residue_up_lsb = (i_up23 - i_nine_end)/lsb
echo "residue_lsb = $&residue_lsb"
echo "residue_up_lsb = $&residue_up_lsb"

* residue at the end of the 17.5 ns settle phase of the 40 MS/s clock
* Checked in a scratch run on 50 kOhm and 0.1 pF driven through a kit buffer:
* 0.231 LSB here and 0.0785 LSB at 23 ns, where 7 exp(-(t - 0.1 ns)/5.05 ns)
* gives 0.223 and 0.075 LSB.
meas tran i_down17   find icopy      at=117.5n
let residue17_lsb = (i_down17 - i_two)/lsb
echo "residue17_lsb = $&residue17_lsb"

* time constant at two units, from the tail after the replica turns off
* The 50 % to 10 % span of a single-pole decay is tau ln 5, and both points
* fall before the next evaluation. Checked in a scratch run on an RC of
* 5.00 ns driven through a kit buffer: it read 5.05 ns (the buffer's output
* included), and the same arithmetic gave a residue of 0.0107 of the step
* 23 ns after the edge, as exp(-22.9/5.05) predicts.
let step_half = i_half - i_two_end
let level_50 = i_two_end + 0.5*step_half
let level_10 = i_two_end + 0.1*step_half
meas tran t_50 when icopy=level_50 fall=1 from=350n to=374n
meas tran t_10 when icopy=level_10 fall=1 from=350n to=374n
let tau_ns = (t_10 - t_50)/ln(5)*1e9
let replica_units = step_half/lsb
echo "tau_ns = $&tau_ns"
echo "replica_units = $&replica_units"
.endc

.end
