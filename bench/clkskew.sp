* clkskew.sp : CKC and CKL skew along the column's clock wires
* ----------------------------------------------------------------------------

.param vdd=1.2

* Each clock wire runs from the clock generator past the seven slices at a
* 121 um pitch: one segment a slice of 1 um Metal3, 121 um x 0.103 Ohm/sq at
* its wcs sheet resistance and about 0.13 fF/um with its neighbours, as the
* column's lumped 110 fF estimate.
.param rseg=12.5
.param cseg=16f

* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd ibias 8u
ribias vdd ibias 10meg
xbias  ibias vbn vbp vdd 0 tarcol_bias

* conversion clock through a kit buffer, two periods
vclk   clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xbclk  clk clk_src vdrv 0 sg13g2_buf_4

* mirror with the always-on sink, ladder at code 8
xmir   col pad paden vdd 0 tarcol_mirror
cpad   pad 0 2p
vpaden paden 0 0
xaon   col vbn vdd 0 tarcol_aon
vhigh  high_src 0 {vdd}
vlow   low_src  0 0
xbt3   trim3 high_src vdrv 0 sg13g2_buf_1
xblow  low   low_src  vdrv 0 sg13g2_buf_1
xlad   vbp trim3 low low low low vbr vcas vdd 0 tarcol_ladder

* clock generator and the two wires, tap k at slice k
xclk   clk ckc0 ckl0 vdd 0 tarcol_clkgen
rc1 ckc0 ckc1 {rseg}
rc2 ckc1 ckc2 {rseg}
rc3 ckc2 ckc3 {rseg}
rc4 ckc3 ckc4 {rseg}
rc5 ckc4 ckc5 {rseg}
rc6 ckc5 ckc6 {rseg}
rc7 ckc6 ckc7 {rseg}
cc0 ckc0 0 {cseg/2}
cc1 ckc1 0 {cseg}
cc2 ckc2 0 {cseg}
cc3 ckc3 0 {cseg}
cc4 ckc4 0 {cseg}
cc5 ckc5 0 {cseg}
cc6 ckc6 0 {cseg}
cc7 ckc7 0 {cseg/2}
rl1 ckl0 ckl1 {rseg}
rl2 ckl1 ckl2 {rseg}
rl3 ckl2 ckl3 {rseg}
rl4 ckl3 ckl4 {rseg}
rl5 ckl4 ckl5 {rseg}
rl6 ckl5 ckl6 {rseg}
rl7 ckl6 ckl7 {rseg}
cl0 ckl0 0 {cseg/2}
cl1 ckl1 0 {cseg}
cl2 ckl2 0 {cseg}
cl3 ckl3 0 {cseg}
cl4 ckl4 0 {cseg}
cl5 ckl5 0 {cseg}
cl6 ckl6 0 {cseg}
cl7 ckl7 0 {cseg/2}

* the seven slices as the column wires them, and their output latches
*                           G1  G2  G4  G8  G16 D1  D2  D4  D8  D16
xs1 col vbr vcas vbr 0   vbr 0   0   s1  0   s1  0   0   s1 ckc1 ckl1 y1 yb1 vbn vbp vdd 0 tarcol_slice
xs2 col vbr vcas vbr vbr vbr 0   0   s2  s2  s2  0   0   s2 ckc2 ckl2 y2 yb2 vbn vbp vdd 0 tarcol_slice
xs3 col vbr vcas vbr 0   0   vbr 0   s3  0   0   s3  0   s3 ckc3 ckl3 y3 yb3 vbn vbp vdd 0 tarcol_slice
xs4 col vbr vcas vbr vbr 0   vbr 0   s4  s4  0   s4  0   s4 ckc4 ckl4 y4 yb4 vbn vbp vdd 0 tarcol_slice
xs5 col vbr vcas vbr 0   vbr vbr 0   s5  0   s5  s5  0   s5 ckc5 ckl5 y5 yb5 vbn vbp vdd 0 tarcol_slice
xs6 col vbr vcas vbr vbr vbr vbr 0   s6  s6  s6  s6  0   s6 ckc6 ckl6 y6 yb6 vbn vbp vdd 0 tarcol_slice
xs7 col vbr vcas vbr 0   0   0   vbr s7  0   0   0   s7  s7 ckc7 ckl7 y7 yb7 vbn vbp vdd 0 tarcol_slice
xo1 y1 yb1 t1 vdd 0 tarcol_outlatch
xo2 y2 yb2 t2 vdd 0 tarcol_outlatch
xo3 y3 yb3 t3 vdd 0 tarcol_outlatch
xo4 y4 yb4 t4 vdd 0 tarcol_outlatch
xo5 y5 yb5 t5 vdd 0 tarcol_outlatch
xo6 y6 yb6 t6 vdd 0 tarcol_outlatch
xo7 y7 yb7 t7 vdd 0 tarcol_outlatch
.ic v(t1)=0 v(xo1.tb)={vdd} v(t2)=0 v(xo2.tb)={vdd} v(t3)=0 v(xo3.tb)={vdd}
.ic v(t4)=0 v(xo4.tb)={vdd} v(t5)=0 v(xo5.tb)={vdd} v(t6)=0 v(xo6.tb)={vdd}
.ic v(t7)=0 v(xo7.tb)={vdd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(ckc1) v(ckc7) v(ckl1) v(ckl7)
tran 20p 110n

* second period, so the first edge's start-up is not measured; the far
* end's edges trail the near end's
meas tran vsup find v(vdd) at=1n
let vhalf = vsup / 2
meas tran ckc_rise1 when v(ckc1)=vhalf rise=2
meas tran ckc_rise7 when v(ckc7)=vhalf rise=2
meas tran ckc_fall1 when v(ckc1)=vhalf fall=2
meas tran ckc_fall7 when v(ckc7)=vhalf fall=2
meas tran ckl_fall1 when v(ckl1)=vhalf fall=2
meas tran ckl_fall7 when v(ckl7)=vhalf fall=2
meas tran ckl_rise1 when v(ckl1)=vhalf rise=2
meas tran ckl_rise7 when v(ckl7)=vhalf rise=2
let ckc_rise_ps = (ckc_rise7 - ckc_rise1) * 1e12
let ckc_fall_ps = (ckc_fall7 - ckc_fall1) * 1e12
let ckl_fall_ps = (ckl_fall7 - ckl_fall1) * 1e12
let ckl_rise_ps = (ckl_rise7 - ckl_rise1) * 1e12
let skew_ps = abs(ckc_rise_ps) gt abs(ckc_fall_ps) ? abs(ckc_rise_ps) : abs(ckc_fall_ps)
let skew_ps = skew_ps gt abs(ckl_fall_ps) ? skew_ps : abs(ckl_fall_ps)
let skew_ps = skew_ps gt abs(ckl_rise_ps) ? skew_ps : abs(ckl_rise_ps)
echo "ckc_rise_ps = $&ckc_rise_ps"
echo "ckc_fall_ps = $&ckc_fall_ps"
echo "ckl_fall_ps = $&ckl_fall_ps"
echo "ckl_rise_ps = $&ckl_rise_ps"
echo "skew_ps = $&skew_ps"
.endc

.end
