* ladder.sp : trim DAC codes, step sizes and VBR settling
* ----------------------------------------------------------------------------

.param vdd=1.2
.param vsum=0.6
.param bit3=1 bit2=0 bit1=0 bit0=0 bithalf=0
.param msb_on=1 msb_off=2
.param clock_on=0 in_up=1 in_down=2

* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd ibias 8u
ribias vdd ibias 10meg
xbias  ibias vbn vbp vdd 0 tarcol_bias

xlad   vbp trim3 trim2 trim1 trim0 half vbr vcas vdd 0 tarcol_ladder

* trim code through kit buffers
* TRIM3 is bit3 plus a pulse from msb_on to msb_off for the settling run.
vt3    trim3_dc  0 {bit3*vdd}
vt3s   trim3_src trim3_dc pwl(0 0 {msb_on} 0 {msb_on+0.1n} {vdd} {msb_off} {vdd} {msb_off+0.1n} 0)
vt2    trim2_src 0 {bit2*vdd}
vt1    trim1_src 0 {bit1*vdd}
vt0    trim0_src 0 {bit0*vdd}
vth    half_src  0 {bithalf*vdd}
xbt3   trim3 trim3_src vdrv 0 sg13g2_buf_1
xbt2   trim2 trim2_src vdrv 0 sg13g2_buf_1
xbt1   trim1 trim1_src vdrv 0 sg13g2_buf_1
xbt0   trim0 trim0_src vdrv 0 sg13g2_buf_1
xbth   half  half_src  vdrv 0 sg13g2_buf_1

* reference probe: one half-unit under its cascode, drain held at vsum
* vsum is COL at the trim point (5.5 units) at tt, where the summing nodes sit.
vprobe sprobe 0 {vsum}
xprobec sprobe vcas rprobe 0 sg13_lv_nmos w=4u l=1u
xprobe  rprobe vbr 0 0 sg13_lv_nmos w=4u l=8u

* next stage: the column, wired as in tarcol_column, with the probe on VBR
* Every weight is written 1. IN1 to IN7 step from k = 0 to 7 at in_up and back
* at in_down, and the clock runs only when clock_on is set.
xmir   col pad paden vdd 0 tarcol_mirror
cpad   pad 0 2p
xclk   clk ckc ckl vdd 0 tarcol_clkgen
xc1    col in wwl wd test vbn vdd 0 tarcol_wcell
xc2    col in wwl wd test vbn vdd 0 tarcol_wcell
xc3    col in wwl wd test vbn vdd 0 tarcol_wcell
xc4    col in wwl wd test vbn vdd 0 tarcol_wcell
xc5    col in wwl wd test vbn vdd 0 tarcol_wcell
xc6    col in wwl wd test vbn vdd 0 tarcol_wcell
xc7    col in wwl wd test vbn vdd 0 tarcol_wcell
xrep   col rep vbn vdd 0 tarcol_replica
xaon   col vbn vdd 0 tarcol_aon
*                          G1  G2  G4  G8  G16 D1  D2  D4  D8  D16
xslice1 col vbr vcas vbr 0   vbr 0   0   s1  0   s1  0   0   s1 ckc ckl y1 yb1 vbn vbp vdd 0 tarcol_slice
xslice2 col vbr vcas vbr vbr vbr 0   0   s2  s2  s2  0   0   s2 ckc ckl y2 yb2 vbn vbp vdd 0 tarcol_slice
xslice3 col vbr vcas vbr 0   0   vbr 0   s3  0   0   s3  0   s3 ckc ckl y3 yb3 vbn vbp vdd 0 tarcol_slice
xslice4 col vbr vcas vbr vbr 0   vbr 0   s4  s4  0   s4  0   s4 ckc ckl y4 yb4 vbn vbp vdd 0 tarcol_slice
xslice5 col vbr vcas vbr 0   vbr vbr 0   s5  0   s5  s5  0   s5 ckc ckl y5 yb5 vbn vbp vdd 0 tarcol_slice
xslice6 col vbr vcas vbr vbr vbr vbr 0   s6  s6  s6  s6  0   s6 ckc ckl y6 yb6 vbn vbp vdd 0 tarcol_slice
xslice7 col vbr vcas vbr 0   0   0   vbr s7  0   0   0   s7  s7 ckc ckl y7 yb7 vbn vbp vdd 0 tarcol_slice
xout1  y1 yb1 out1 vdd 0 tarcol_outlatch
xout2  y2 yb2 out2 vdd 0 tarcol_outlatch
xout3  y3 yb3 out3 vdd 0 tarcol_outlatch
xout4  y4 yb4 out4 vdd 0 tarcol_outlatch
xout5  y5 yb5 out5 vdd 0 tarcol_outlatch
xout6  y6 yb6 out6 vdd 0 tarcol_outlatch
xout7  y7 yb7 out7 vdd 0 tarcol_outlatch
cwvbr  vbr 0 40f
cwckc  ckc 0 110f
cwckl  ckl 0 110f

* column lines through kit buffers
vclk   clk_src 0 pulse(0 {clock_on*vdd} 25n 100p 100p 24.9n 50n)
vin    in_src  0 pwl(0 0 {in_up} 0 {in_up+0.1n} {vdd} {in_down} {vdd} {in_down+0.1n} 0)
vlow   low_src 0 0
xbclk  clk   clk_src vdrv 0 sg13g2_buf_4
xbin   in    in_src  vdrv 0 sg13g2_buf_8
xbwwl  wwl   low_src vdrv 0 sg13g2_buf_2
xbwd   wd    low_src vdrv 0 sg13g2_buf_1
xbtest test  low_src vdrv 0 sg13g2_buf_1
xbrep  rep   low_src vdrv 0 sg13g2_buf_1
xbpad  paden low_src vdrv 0 sg13g2_buf_1

.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0
+   v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0
+   v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
+   v(xc7.q)={vdd} v(xc7.qb)=0
+   v(out1)=0 v(xout1.tb)={vdd} v(out2)=0 v(xout2.tb)={vdd}
+   v(out3)=0 v(xout3.tb)={vdd} v(out4)=0 v(xout4.tb)={vdd}
+   v(out5)=0 v(xout5.tb)={vdd} v(out6)=0 v(xout6.tb)={vdd}
+   v(out7)=0 v(xout7.tb)={vdd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
option method=gear reltol=1e-4

* reference current at every code, k = 0 and the clock held low
* Each point is a short transient from the operating point, so that the
* weight latches start from their .ic. Codes are set by altering the sources,
* because a reset reloads the whole netlist. The probe's ammeter was checked
* in a scratch run with a 150 kOhm resistor in place of the probe device
* (reads vsum / 150 kOhm).
save i(vprobe) v(vdd)
tran 0.1n 2n
meas tran supply find v(vdd) at=2n
set vs = "$&supply"
set refs = ( )
* code 16 stands for code 8 with HALF set
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $code = 16
    let level3 = $vs
    let level2 = 0
    let level1 = 0
    let level0 = 0
    let levelh = $vs
  else
    let level3 = $vs*floor($code/8)
    let level2 = $vs*(floor($code/4) - 2*floor($code/8))
    let level1 = $vs*(floor($code/2) - 2*floor($code/4))
    let level0 = $vs*($code - 2*floor($code/2))
    let levelh = 0
  end
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  alter vth dc = $&levelh
  tran 0.1n 2n
  meas tran iprobe find i(vprobe) at=2n
  let iref = -iprobe
  if $code = 16
    set ref_half = "$&iref"
  else
    set refs = ( $refs "$&iref" )
    let iref_ua = iref*1e6
    echo "ref_ua_code$code = $&iref_ua"
  end
end

* steps relative to code 8
* Codes are read back from the list in order, so a swapped bit or a missing
* code shows as a negative or doubled step.
let ref8 = $refs[9]
let step_min = 100
let step_max = -100
set first = 1
foreach value $refs
  if $first = 0
    let step = ($value - $previous)/ref8*100
    if step lt step_min
      let step_min = step
    end
    if step gt step_max
      let step_max = step
    end
  end
  set previous = $value
  set first = 0
end
let step_pct_min = step_min
let step_pct_max = step_max
let monotonic = step_min gt 0
let half_step_pct = ($ref_half - ref8)/ref8*100
let code8_ua = ref8*1e6
let span_low_pct = ($refs[2] - ref8)/ref8*100
let span_high_pct = ($refs[15] - ref8)/ref8*100
echo "code8_ua = $&code8_ua"
echo "step_pct_min = $&step_pct_min"
echo "step_pct_max = $&step_pct_max"
echo "monotonic = $&monotonic"
echo "half_step_pct = $&half_step_pct"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
set ref0 = $refs[1]
set ref8 = $refs[9]

* settling after an MSB step, 0 to 8 at 100 ns and 8 to 0 at 600 ns
* The residue 200 ns after each TRIM3 edge, relative to the static reference,
* is scaled to the largest threshold (8.5 units) to give LSB.
alterparam bit3 = 0
alterparam msb_on = 100n
alterparam msb_off = 600n
reset
save i(vprobe)
tran 1n 805n
let iprobe = -i(vprobe)
meas tran ref_up   find iprobe at=300n
meas tran ref_down find iprobe at=800n
let settle_up_lsb = (ref_up - $ref8)/$ref8*8.5
let settle_down_lsb = (ref_down - $ref0)/$ref8*8.5
let settle_lsb = abs(settle_up_lsb) gt abs(settle_down_lsb) ? abs(settle_up_lsb) : abs(settle_down_lsb)
echo "settle_up_lsb = $&settle_up_lsb"
echo "settle_down_lsb = $&settle_down_lsb"
echo "settle_lsb = $&settle_lsb"

* slice kick onto VBR at the evaluation after a column step
* Code 8 with the clock running. k steps from 0 to 7 at 150 ns and back at
* 350 ns, both on falling edges of CLK. The reference is read 4 ns after the
* next rising edge (when CKL falls) and against the previous settled
* evaluation at the same phase, scaled to 8.5 units as above.
alterparam bit3 = 1
alterparam msb_on = 1
alterparam msb_off = 2
alterparam clock_on = 1
alterparam in_up = 150n
alterparam in_down = 350n
reset
save i(vprobe)
tran 0.2n 385n
let iprobe = -i(vprobe)
meas tran ref_low    find iprobe at=129n
meas tran ref_kup    find iprobe at=179n
meas tran ref_high   find iprobe at=329n
meas tran ref_kdown  find iprobe at=379n
let kick_up_lsb = (ref_kup - ref_low)/ref_low*8.5
let kick_down_lsb = (ref_kdown - ref_high)/ref_high*8.5
echo "kick_up_lsb = $&kick_up_lsb"
echo "kick_down_lsb = $&kick_down_lsb"
.endc

.end
