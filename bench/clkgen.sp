* clkgen.sp : CKC to CKL delay at the column's clock load
* ----------------------------------------------------------------------------

.param vdd=1.2

* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd ibias 8u
ribias vdd ibias 10meg

* conversion clock through a kit buffer, two periods
vclk   clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xbclk  clk clk_src vdrv 0 sg13g2_buf_4

* host lines idle, code 8
vlow   low_src  0 0
vhigh  high_src 0 {vdd}
xblow  low  low_src  vdrv 0 sg13g2_buf_4
xbt3   trim3 high_src vdrv 0 sg13g2_buf_1
cpad   pad 0 2p

* The whole column loads CKC and CKL: seven slices' precharge, equaliser and
* SR latch gates, with the column's wire estimates.
xcol vdd 0 ibias clk pad low low low low low low low low
+ low low low low low low low low low low trim3 low low low low
+ t1 t2 t3 t4 t5 t6 t7 tarcol_column

.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
+   v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
+   v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+   v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
+   v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
+   v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
+   v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}

.include $ROOT/netlist/tarcol_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xcol.ckc) v(xcol.ckl) v(vdd)
tran 20p 110n

* second period, so the first edge's start-up is not measured
meas tran vsup find v(vdd) at=1n
let vhalf = vsup / 2
let vlow20 = 0.2 * vsup
let vhigh80 = 0.8 * vsup
meas tran ckc_rise when v(xcol.ckc)=vhalf rise=2
meas tran ckl_fall when v(xcol.ckl)=vhalf fall=2
meas tran ckc_fall when v(xcol.ckc)=vhalf fall=2
meas tran ckl_rise when v(xcol.ckl)=vhalf rise=2
meas tran ckc_r20 when v(xcol.ckc)=vlow20 rise=2
meas tran ckc_r80 when v(xcol.ckc)=vhigh80 rise=2
meas tran ckl_f80 when v(xcol.ckl)=vhigh80 fall=2
meas tran ckl_f20 when v(xcol.ckl)=vlow20 fall=2

* CKL must fall after CKC rises and rise soon after CKC falls
let td_ns = (ckl_fall - ckc_rise) * 1e9
let reset_lead_ns = (ckl_rise - ckc_fall) * 1e9
let ckc_rise_ps = (ckc_r80 - ckc_r20) * 1e12
let ckl_fall_ps = (ckl_f20 - ckl_f80) * 1e12
echo "td_ns = $&td_ns"
echo "reset_lead_ns = $&reset_lead_ns"
echo "ckc_rise_ps = $&ckc_rise_ps"
echo "ckl_fall_ps = $&ckl_fall_ps"
.endc

.end
