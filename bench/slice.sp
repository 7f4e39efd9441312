* slice.sp : comparator slice, reset levels, summing node and trip point
* ----------------------------------------------------------------------------

.param vdd=1.2
.param tper=50n
.param ipad=52u
.param paden=1
.param sweep=0

* supplies, the column's and the host drivers'
vdd    vdd    0      {vdd}
vdrv   vdrv   0      {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd    ibias  8u
ribias vdd    ibias  10meg
xbias  ibias  vbn    vbp    vdd    0      tarcol_bias

* column: input mirror, the tester's source behind the pad capacitance
xmir   col    pad    paden  vdd    0      tarcol_mirror
ipad   pad    0      {ipad}
cpad   pad    0      2p
vpaden paden_src 0   {paden*vdd}
xbpad  paden  paden_src vdrv 0     sg13g2_buf_1

* weight cells in test mode, so IN alone selects them, and the always-on sink
* The zero-volt source reads the always-on current, which the pad adds to.
xc1    col    in1    0      0      vdd    vbn    vdd    0      tarcol_wcell
xc2    col    in2    0      0      vdd    vbn    vdd    0      tarcol_wcell
xc3    col    in3    0      0      vdd    vbn    vdd    0      tarcol_wcell
xc4    col    in4    0      0      vdd    vbn    vdd    0      tarcol_wcell
xc5    col    in5    0      0      vdd    vbn    vdd    0      tarcol_wcell
xc6    col    in6    0      0      vdd    vbn    vdd    0      tarcol_wcell
xc7    col    in7    0      0      vdd    vbn    vdd    0      tarcol_wcell
vaon   col    aon    0
xaon   aon    vbn    vdd    0      tarcol_aon
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd}

* host lines, launched on the falling edge of CLK
* In the sweep, IN k rises at the start of period k, so period k holds code k.
vin1   in1_src 0     pwl(0 0 {1*tper} 0 {1*tper+0.1n} {sweep*vdd})
vin2   in2_src 0     pwl(0 0 {2*tper} 0 {2*tper+0.1n} {sweep*vdd})
vin3   in3_src 0     pwl(0 0 {3*tper} 0 {3*tper+0.1n} {sweep*vdd})
vin4   in4_src 0     pwl(0 0 {4*tper} 0 {4*tper+0.1n} {sweep*vdd})
vin5   in5_src 0     pwl(0 0 {5*tper} 0 {5*tper+0.1n} {sweep*vdd})
vin6   in6_src 0     pwl(0 0 {6*tper} 0 {6*tper+0.1n} {sweep*vdd})
vin7   in7_src 0     pwl(0 0 {7*tper} 0 {7*tper+0.1n} {sweep*vdd})
xbin1  in1    in1_src vdrv  0      sg13g2_buf_1
xbin2  in2    in2_src vdrv  0      sg13g2_buf_1
xbin3  in3    in3_src vdrv  0      sg13g2_buf_1
xbin4  in4    in4_src vdrv  0      sg13g2_buf_1
xbin5  in5    in5_src vdrv  0      sg13g2_buf_1
xbin6  in6    in6_src vdrv  0      sg13g2_buf_1
xbin7  in7    in7_src vdrv  0      sg13g2_buf_1

* ladder at code 8, HALF off
xlad   vbp    vdd    0      0      0      0      vbr    vcas   vdd    0      tarcol_ladder

* clocks, low for settle and reset, high for evaluation
vclk   clk_src 0     pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
xbclk  clk    clk_src vdrv  0      sg13g2_buf_4
xclk   clk    ckc    ckl    vdd    0      tarcol_clkgen

* slice 7 (half-units 1 + 16) and slice 1 (1 + 4)
* They see the largest reference excess (code 0) and copy excess (code 7).
* The zero-volt sources read slice 7's reference current.
vr7a   d7a    s7     0
vr7b   d7b    s7     0
xs7    col vbr vcas vbr 0 0 0 vbr d7a 0 0 0 d7b s7 ckc ckl y7 yb7 vbn vbp vdd 0 tarcol_slice
xs1    col vbr vcas vbr 0 vbr 0 0 s1 0 s1 0 0 s1 ckc ckl y1 yb1 vbn vbp vdd 0 tarcol_slice

* stand-in for the five other slices: copy legs on COL, clock load estimates
* with the column's 110 fF estimate for each clock wire
xcp2   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp3   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp4   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp5   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp6   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
cckc   ckc    0      165f
cckl   ckl    0      190f

* next stage, output latches started in a defined state
xo7    y7     yb7    t7     vdd    0      tarcol_outlatch
xo1    y1     yb1    t1     vdd    0      tarcol_outlatch
.ic v(t7)=0 v(xo7.tb)={vdd} v(t1)=0 v(xo1.tb)={vdd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(col) v(s7) v(s1) v(y7) v(yb7) v(y1) v(yb1) i(vr7a) i(vr7b) i(vaon) v(xs7.cgd)
+ v(xs7.xsr.x) v(xs7.xsr.xb) v(xs1.xsr.x) v(xs1.xsr.xb)

* ---------------------------------------------------------------------------
* Trip point of slice 7
* ---------------------------------------------------------------------------
* Every step is one conversion started from the operating point at a steady
* pad current, so COL has settled. The decision is read 1 ns before the end of
* the evaluation. The bench fails when the bracket does not hold the trip
* point or a step leaves Y and YB undecided. Checked on copies of this deck:
* 2 uA added to slice 7's summing node by a bench source moved trip_error_lsb
* by -0.258 (expected -0.250, one step being 0.008), 6 uA moved the trip out
* of the bracket and printed trip_failed and codes_wrong = 1 (code 6), and
* swapping slice 1's Y and YB gave codes_wrong = 8.

* reference unit from slice 7's 17 half-units at its nominal threshold
reset
tran 100p 50n
meas tran vsup find v(vdd) at=1n
meas tran ir7a avg i(vr7a) from=10n to=24n
meas tran ir7b avg i(vr7b) from=10n to=24n
meas tran iaon avg i(vaon) from=10n to=24n
let iref = -(ir7a + ir7b)
let unit = 2 * iref / 17
set vs = "$&vsup"
set iref = "$&iref"
set unit = "$&unit"
set iaon = "$&iaon"

* bracket of half a unit either side, in pad current
* The reference must win at the low end and the copy at the high end.
set failed = 0
let edge = $iref - $iaon - 0.5 * $unit
set lo = "$&edge"
let edge = $iref - $iaon + 0.5 * $unit
set hi = "$&edge"
alterparam ipad = $lo
reset
tran 100p 50n
meas tran ya find v(y7) at=49n
meas tran yba find v(yb7) at=49n
let refw = (yba lt 0.5*$vs) and (ya gt 0.5*$vs)
if refw = 0
  set failed = 1
end
alterparam ipad = $hi
reset
tran 100p 50n
meas tran ya find v(y7) at=49n
meas tran yba find v(yb7) at=49n
let copy = (ya lt 0.5*$vs) and (yba gt 0.5*$vs)
if copy = 0
  set failed = 1
end

* bisection, 7 steps to 1/128 of a unit
foreach step 1 2 3 4 5 6 7
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam ipad = $mid
  reset
  tran 100p 50n
  meas tran ya find v(y7) at=49n
  meas tran yba find v(yb7) at=49n
  meas tran vc find v(col) at=24n
  meas tran v7 find v(s7) at=24n
  let dev = abs(v7 - vc)
  set sctrip = "$&dev"
  let copy = (ya lt 0.5*$vs) and (yba gt 0.5*$vs)
  let refw = (yba lt 0.5*$vs) and (ya gt 0.5*$vs)
  if copy = 1
    set hi = "$mid"
  else
    if refw = 1
      set lo = "$mid"
    else
      set failed = 1
    end
  end
end
let trip = $iaon + ($lo + $hi) / 2
set trip = "$&trip"

* ---------------------------------------------------------------------------
* Code sweep on both slices
* ---------------------------------------------------------------------------
* The pad is off and period k holds code k (0 to 7). Reset levels are read
* 0.5 ns before CLK rises, S - COL and the common-gate device's drain-source
* voltage 1 ns before, the decisions 1 ns before CLK falls.
alterparam ipad = 0
alterparam paden = 0
alterparam sweep = 1
reset
tran 100p 400n

set xmax = 0
set xbmax = 0
set ymin = 10
set ybmin = 10
set scmax = 0
set cgmin = 10
set wrong = 0
foreach code 0 1 2 3 4 5 6 7
  let tr = $code * 50e-9 + 24.5e-9
  let ts = $code * 50e-9 + 24e-9
  let td = $code * 50e-9 + 49e-9
  set tr = "$&tr"
  set ts = "$&ts"
  set td = "$&td"

  * reset levels of both slices
  meas tran xa  find v(xs7.xsr.x)  at=$tr
  meas tran xba find v(xs7.xsr.xb) at=$tr
  meas tran xc  find v(xs1.xsr.x)  at=$tr
  meas tran xbc find v(xs1.xsr.xb) at=$tr
  meas tran ya  find v(y7)  at=$tr
  meas tran yba find v(yb7) at=$tr
  meas tran yc  find v(y1)  at=$tr
  meas tran ybc find v(yb1) at=$tr
  let xa = abs(xa)
  let xc = abs(xc)
  let xba = abs(xba)
  let xbc = abs(xbc)
  foreach level $&xa $&xc
    if $level gt $xmax
      set xmax = $level
    end
  end
  foreach level $&xba $&xbc
    if $level gt $xbmax
      set xbmax = $level
    end
  end
  foreach level $&ya $&yc
    if $level lt $ymin
      set ymin = $level
    end
  end
  foreach level $&yba $&ybc
    if $level lt $ybmin
      set ybmin = $level
    end
  end

  * summing nodes against COL
  meas tran vc find v(col) at=$ts
  meas tran v7 find v(s7)  at=$ts
  meas tran v1 find v(s1)  at=$ts
  let dev7 = abs(v7 - vc)
  let dev1 = abs(v1 - vc)
  foreach level $&dev7 $&dev1
    if $level gt $scmax
      set scmax = $level
    end
  end

  * slice 7's common-gate device, which carries the most at code 0
  meas tran vcg find v(xs7.cgd) at=$ts
  let cgvds = vcg - v7
  if cgvds lt $cgmin
    set cgmin = "$&cgvds"
  end

  * decisions, T = 1 expected from code 7 on for slice 7, code 1 on for slice 1
  meas tran ya  find v(y7)  at=$td
  meas tran yba find v(yb7) at=$td
  meas tran yc  find v(y1)  at=$td
  meas tran ybc find v(yb1) at=$td
  let set7 = (ya lt 0.1*$vs) and (yba gt 0.9*$vs)
  let clr7 = (yba lt 0.1*$vs) and (ya gt 0.9*$vs)
  let set1 = (yc lt 0.1*$vs) and (ybc gt 0.9*$vs)
  let clr1 = (ybc lt 0.1*$vs) and (yc gt 0.9*$vs)
  if $code ge 7
    let right7 = set7
  else
    let right7 = clr7
  end
  if $code ge 1
    let right1 = set1
  else
    let right1 = clr1
  end
  let total = $wrong + 2 - right7 - right1
  set wrong = "$&total"
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let ratio = $xmax / $vs
echo "x_reset_ratio = $&ratio"
let ratio = $xbmax / $vs
echo "xb_reset_ratio = $&ratio"
let ratio = $ymin / $vs
echo "y_reset_ratio = $&ratio"
let ratio = $ybmin / $vs
echo "yb_reset_ratio = $&ratio"
let mv = $scmax * 1000
echo "s_col_max_mv = $&mv"
let mv = $cgmin * 1000
echo "cg_vds_min_mv = $&mv"
echo "codes_wrong = $wrong"
let ua = $unit * 1e6
echo "reference_unit_ua = $&ua"
if $failed eq 0
  let mv = $sctrip * 1000
  echo "s_col_trip_mv = $&mv"
  let err = ($trip - $iref) / $unit
  echo "trip_error_lsb = $&err"
else
  echo "trip_failed = 1"
end
.endc

.end
