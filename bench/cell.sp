* cell.sp : weight cell write, unit current and sink headroom
* ----------------------------------------------------------------------------

.param vdd=1.2

* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd ibias 8u
ribias vdd ibias 10meg

* clock held low, so the slices stay in settle and reset
vclk   clk_src 0 0
xbclk  clk clk_src vdrv 0 sg13g2_buf_4

* host lines through kit buffers
* Cell 1 is written 1, 0, then 1 again (WWL pulses of 4 ns). IN1 is high
* throughout, TEST is high from 80 to 110 ns, IN2, IN3 and REP from 120 ns
* (5.5 units, the trim point) and IN4 to IN7 from 210 ns (9 units).
vwd    wd_src   0 pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0 110n 0 110.1n {vdd})
vwwl1  wwl1_src 0 pwl(0 0 20.5n 0 20.6n {vdd} 24.5n {vdd} 24.6n 0
+                     50.5n 0 50.6n {vdd} 54.5n {vdd} 54.6n 0
+                     110.5n 0 110.6n {vdd} 114.5n {vdd} 114.6n 0)
vtest  test_src 0 pwl(0 0 80n 0 80.1n {vdd} 110n {vdd} 110.1n 0)
vin1   in1_src  0 {vdd}
vin2   in2_src  0 pwl(0 0 120n 0 120.1n {vdd})
vin4   in4_src  0 pwl(0 0 210n 0 210.1n {vdd})
vlow   low_src  0 0
vhigh  high_src 0 {vdd}
xbwd   wd    wd_src   vdrv 0 sg13g2_buf_4
xbwwl1 wwl1  wwl1_src vdrv 0 sg13g2_buf_1
xbwwl  wwl   low_src  vdrv 0 sg13g2_buf_2
xbtest test  test_src vdrv 0 sg13g2_buf_4
xbin1  in1   in1_src  vdrv 0 sg13g2_buf_1
xbin2  in2   in2_src  vdrv 0 sg13g2_buf_1
xbin3  in3   in2_src  vdrv 0 sg13g2_buf_1
xbrep  rep   in2_src  vdrv 0 sg13g2_buf_1
xbin4  in4   in4_src  vdrv 0 sg13g2_buf_1
xbin5  in5   in4_src  vdrv 0 sg13g2_buf_1
xbin6  in6   in4_src  vdrv 0 sg13g2_buf_1
xbin7  in7   in4_src  vdrv 0 sg13g2_buf_1
xbpad  paden low_src  vdrv 0 sg13g2_buf_1
xbt3   trim3 high_src vdrv 0 sg13g2_buf_1
xbt2   trim2 low_src  vdrv 0 sg13g2_buf_1
xbt1   trim1 low_src  vdrv 0 sg13g2_buf_1
xbt0   trim0 low_src  vdrv 0 sg13g2_buf_1
xbhalf half  low_src  vdrv 0 sg13g2_buf_1

* pad and ESD capacitance
cpad   pad 0 2p

xcol vdd 0 ibias clk pad paden in1 in2 in3 in4 in5 in6 in7
+ wwl1 wwl wwl wwl wwl wwl wwl wd test rep trim3 trim2 trim1 trim0 half
+ t1 t2 t3 t4 t5 t6 t7 tarcol_column

* stored weights: cell 1 starts at 0, the others at 1
.ic v(xcol.xcell1.q)=0     v(xcol.xcell1.qb)={vdd}
+   v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
+   v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
+   v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
+   v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+   v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
+   v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0

.include $ROOT/netlist/tarcol_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(xcol.col) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell1.nsink)
+ @n.xcol.xcell1.xmsw.nsg13_lv_nmos[ids] @n.xcol.xcell1.xmsink.nsg13_lv_nmos[vdss]
tran 0.2n 300n
let icell = @n.xcol.xcell1.xmsw.nsg13_lv_nmos[ids]

* write and read back
* Cell 1 must hold 1, then 0, then 1 after its writes, and sink a unit only
* while its weight or TEST is high. Cell 2, never selected, must keep its 1
* while WD is low during cell 1's writes.
meas tran supply     find v(vdd)            at=1n
meas tran q_w1       find v(xcol.xcell1.q)  at=45n
meas tran q_w0       find v(xcol.xcell1.q)  at=75n
meas tran q_w1again  find v(xcol.xcell1.q)  at=118n
meas tran q_other    find v(xcol.xcell2.q)  at=75n
meas tran i_w1       find icell             at=45n
meas tran i_w0       find icell             at=75n
meas tran i_test     find icell             at=105n
let vs = supply
let write_ok = (q_w1 gt 0.9*vs) and (q_w0 lt 0.1*vs) and (q_w1again gt 0.9*vs) and (q_other gt 0.9*vs)
let switch_ok = (i_w1 gt 6u) and (i_w1 lt 10u) and (abs(i_w0) lt 0.1u) and (i_test gt 6u) and (i_test lt 10u)
echo "write_ok = $&write_ok"
echo "switch_ok = $&switch_ok"

* unit current at the trim point (cells 1 to 3 and the replica, 5.5 units)
* The series switch's drain current is the current the cell takes from COL.
* Checked in scratch runs: an ammeter in the COL lead of a cell reads the sink's
* drain current within 0.01 %, and a 100 kOhm resistor in place of the cell
* reads V(COL) / 100 kOhm.
meas tran i_cell     find icell             at=200n
meas tran col_trim   find v(xcol.col)       at=200n
let cell_ua = i_cell*1e6
let col_trim_v = col_trim
echo "cell_ua = $&cell_ua"
echo "col_trim_v = $&col_trim_v"

* sink headroom with 9 units in the column
* VDSAT is the PSP model's own saturation voltage of the sink device.
meas tran col_full   find v(xcol.col)                               at=290n
meas tran vds_sink   find v(xcol.xcell1.nsink)                      at=290n
meas tran vdsat_sink find @n.xcol.xcell1.xmsink.nsg13_lv_nmos[vdss] at=290n
let sat_margin_mv = (vds_sink - vdsat_sink)*1000
let switch_drop_mv = (col_full - vds_sink)*1000
echo "sat_margin_mv = $&sat_margin_mv"
echo "switch_drop_mv = $&switch_drop_mv"
.endc

.end
