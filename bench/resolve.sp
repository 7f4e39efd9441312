* resolve.sp : comparator decision at 0.1 LSB, race at 0.01 LSB
* ----------------------------------------------------------------------------

.param vdd=1.2
.param tper=50n
.param thigh={tper/2}
.param ipad=52u
.param tprev=0
.csparam tper={tper}
.csparam thigh={thigh}

* supplies, the column's and the host drivers'
vdd    vdd    0      {vdd}
vdrv   vdrv   0      {vdd}

* bias current through 10 MOhm of source resistance
ibias  vdd    ibias  8u
ribias vdd    ibias  10meg
xbias  ibias  vbn    vbp    vdd    0      tarcol_bias

* column: input mirror, the tester's source behind the pad capacitance, and
* the always-on sink, whose current the zero-volt source reads
xmir   col    pad    vdrv   vdd    0      tarcol_mirror
ipad   pad    0      {ipad}
cpad   pad    0      2p
vaon   col    aon    0
xaon   aon    vbn    vdd    0      tarcol_aon

* ladder at code 8, HALF off
xlad   vbp    vdd    0      0      0      0      vbr    vcas   vdd    0      tarcol_ladder

* clocks, low for settle and reset, high for evaluation at the period's end
vclk   clk_src 0     pulse(0 {vdd} {tper-thigh} 100p 100p {thigh-100p} {tper})
xbclk  clk    clk_src vdrv  0      sg13g2_buf_4
xclk   clk    ckc    ckl    vdd    0      tarcol_clkgen

* slice 7 (half-units 1 + 16)
* It trips at the highest column current, so S sits lowest (0.43 V at ss and
* -40 C) and both followers and the clamp run with the least headroom. With
* slice 1's groups in its place this bench gave 3.16 ns against 3.19 ns.
vr7a   d7a    s7     0
vr7b   d7b    s7     0
xs7    col vbr vcas vbr 0 0 0 vbr d7a 0 0 0 d7b s7 ckc ckl y7 yb7 vbn vbp vdd 0 tarcol_slice

* stand-in for the six other slices: copy legs on COL, clock load estimates
* with the column's 110 fF estimate for each clock wire
xcp1   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp2   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp3   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp4   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp5   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
xcp6   0      col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
cckc   ckc    0      175f
cckl   ckl    0      205f

* next stage, output latch started in a defined state (T = tprev)
xo7    y7     yb7    t7     vdd    0      tarcol_outlatch
.ic v(t7)={tprev*vdd} v(xo7.tb)={(1-tprev)*vdd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* blocks around the slice, from the project's root on ngspice's source path
* A configuration that lists a block as a cell supplies its own copy instead;
* the slice's own configuration lists the slice alone.
.include netlist/tarcol_bias.spice
.include netlist/tarcol_mirror.spice
.include netlist/tarcol_aon.spice
.include netlist/tarcol_ladder.spice
.include netlist/tarcol_clkgen.spice
.include netlist/tarcol_outlatch.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(ckc) v(ckl) v(y7) v(yb7) v(t7) i(vr7a) i(vr7b) i(vaon)

* times of the period
let time_point = tper
set tstop = "$&time_point"
let time_point = tper - 1n
set tread = "$&time_point"
let time_point = tper - thigh - 1n
set tsettled = "$&time_point"
let time_point = tper + 2.5n
set tlatched = "$&time_point"
let time_point = tper + 3n
set tafter = "$&time_point"

* ---------------------------------------------------------------------------
* Trip point
* ---------------------------------------------------------------------------
* Every step is one conversion started from the operating point at a steady
* pad current, so COL has settled whatever the settle phase's length. The
* decision is read 1 ns before the end of the evaluation. The bench fails
* when the bracket does not hold the trip point or a step leaves Y and YB
* undecided.

* reference unit from the 17 half-units at the nominal threshold
reset
tran 100p $tstop
meas tran vsup find v(vdd) at=1n
meas tran ir7a avg i(vr7a) from=10n to=$tsettled
meas tran ir7b avg i(vr7b) from=10n to=$tsettled
meas tran iaon avg i(vaon) from=10n to=$tsettled
let iref = -(ir7a + ir7b)
let unit = 2 * iref / 17
let half = vsup / 2
set vs = "$&vsup"
set vhalf = "$&half"
set iref = "$&iref"
set unit = "$&unit"
set iaon = "$&iaon"

* bracket of half a unit either side, in pad current
set failed = 0
let edge = $iref - $iaon - 0.5 * $unit
set lo = "$&edge"
let edge = $iref - $iaon + 0.5 * $unit
set hi = "$&edge"
alterparam ipad = $lo
reset
tran 100p $tstop
meas tran ya find v(y7) at=$tread
meas tran yba find v(yb7) at=$tread
let refw = (yba lt 0.5*$vs) and (ya gt 0.5*$vs)
if refw = 0
  set failed = 1
end
alterparam ipad = $hi
reset
tran 100p $tstop
meas tran ya find v(y7) at=$tread
meas tran yba find v(yb7) at=$tread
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
  tran 100p $tstop
  meas tran ya find v(y7) at=$tread
  meas tran yba find v(yb7) at=$tread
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
let trip = ($lo + $hi) / 2
set trip = "$&trip"

* ---------------------------------------------------------------------------
* Decision time at 0.8 uA (0.1 LSB of 8 uA) either side of the trip point
* ---------------------------------------------------------------------------
* Time runs from CKC rising through VDD/2 to Y (copy above) or YB (copy
* below) falling through VDD/2. It is measured only once the decision read
* at the end of the evaluation is right, so every crossing exists. Checked on
* copies of this deck: the overdrive's sign reversed printed resolve_wrong,
* Y and YB swapped printed trip_failed, and neither printed time_ns.
* The slack is the time from that decision to CKL falling through VDD/2,
* after which the SR latch no longer follows the comparator. On the extracted
* slice it agreed within 5 ps with the clkgen bench's td_ns less time_ns at
* every corner, and grew with t_d when the delay line was lengthened.
* Both runs' waveforms are written to resolve_plus.dat and resolve_minus.dat
* in the run folder for the datasheet's plot (tools/plots.py).
set wrong = 0
set slowest = 0
set least = 1e3
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  let drive = $trip + $sign * 0.8e-6
  set drive = "$&drive"
  alterparam ipad = $drive
  reset
  tran 20p $tstop
  if $sign gt 0
    wrdata resolve_plus.dat v(ckc) v(ckl) v(y7) v(yb7)
  else
    wrdata resolve_minus.dat v(ckc) v(ckl) v(y7) v(yb7)
  end
  meas tran ya find v(y7) at=$tread
  meas tran yba find v(yb7) at=$tread
  if $sign gt 0
    let right = (ya lt 0.1*$vs) and (yba gt 0.9*$vs)
  else
    let right = (yba lt 0.1*$vs) and (ya gt 0.9*$vs)
  end
  if right = 0
    set wrong = 1
  else
    meas tran tck when v(ckc)=$vhalf rise=1
    if $sign gt 0
      meas tran tdec when v(y7)=$vhalf fall=1
    else
      meas tran tdec when v(yb7)=$vhalf fall=1
    end
    meas tran tckl when v(ckl)=$vhalf fall=1
    let delay = (tdec - tck) * 1e9
    let slack = (tckl - tdec) * 1e9
    if delay gt $slowest
      set slowest = "$&delay"
    end
    if slack lt $least
      set least = "$&slack"
    end
  end
end

* ---------------------------------------------------------------------------
* Race at 0.08 uA (0.01 LSB of 8 uA) either side of the trip point
* ---------------------------------------------------------------------------
* Three more bisection steps take the trip point to 1/1024 of a unit, so the
* two inputs lie 0.01 LSB from it within 0.0005 LSB. A step still undecided
* at the read lies inside the race's own band, so it is taken as the trip
* point and the search stops there.
* The margin runs from Y and YB first standing VDD/2 apart the right way to
* CKC falling through VDD/2. At that split the falling node has reached the
* output latch's switching point and the cross-coupled NANDs are far past
* their balance point, so the race can no longer turn. CKC's fall is used
* rather than CKL's rise, which resets Y and YB about 0.4 ns later at ss, so
* that lead is kept as margin. The output latch starts from the opposite T
* and must hold the new T 2.5 ns after the period's end. A split the wrong
* way or a T not taken prints near_wrong, and no split at all prints
* split_failed, in place of the margin.
* Checked on copies of this deck at ss with tper = 25 ns and thigh = 7.5 ns:
* inputs 0.5 LSB from the trip point split 4.39 ns ahead of CKC's fall,
* against 3.27 ns at 0.01 LSB; inputs at the trip point itself raced after
* CKL fell and printed near_wrong; the overdrive's sign reversed printed
* near_wrong, a split level above VDD split_failed, and T read at 10 ns
* near_wrong. The deck itself with thigh = 6.25 ns gave a margin 1.23 ns
* less, as CKC rose 1.25 ns later. The split read from resolve_near_plus.dat
* outside ngspice agreed within 0.01 ps. Both runs' waveforms are written to
* resolve_near_plus.dat and resolve_near_minus.dat in the run folder.
set near_wrong = 0
set near_open = 0
set narrowest = 1e3
if $failed eq 0
  foreach step 8 9 10
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam ipad = $mid
    reset
    tran 100p $tstop
    meas tran ya find v(y7) at=$tread
    meas tran yba find v(yb7) at=$tread
    let copy = (ya lt 0.5*$vs) and (yba gt 0.5*$vs)
    let refw = (yba lt 0.5*$vs) and (ya gt 0.5*$vs)
    if copy = 1
      set hi = "$mid"
    else
      if refw = 1
        set lo = "$mid"
      else
        set lo = "$mid"
        set hi = "$mid"
        break
      end
    end
  end
  let fine = ($lo + $hi) / 2
  set fine = "$&fine"

  foreach sign 1 -1
    let drive = $fine + $sign * 0.08e-6
    set drive = "$&drive"
    alterparam ipad = $drive
    if $sign gt 0
      alterparam tprev = 0
    else
      alterparam tprev = 1
    end
    reset
    tran 20p $tafter
    if $sign gt 0
      wrdata resolve_near_plus.dat v(ckc) v(ckl) v(y7) v(yb7) v(t7)
    else
      wrdata resolve_near_minus.dat v(ckc) v(ckl) v(y7) v(yb7) v(t7)
    end
    meas tran tckf when v(ckc)=$vhalf fall=1
    meas tran tlatch find v(t7) at=$tlatched

    * first time point of the split, then a straight line from the one before
    let split = $sign * (v(yb7) - v(y7))
    let apart = split ge $vhalf
    let count = length(split)
    let index = vector(count)
    let first = vecmin(index * apart + count * (1 - apart))
    let backward = vecmax(-1 * split)
    if $sign gt 0
      let held = tlatch gt 0.9*$vs
    else
      let held = tlatch lt 0.1*$vs
    end
    let wrong_way = backward ge $vhalf
    let none = first ge count
    let lost = (held eq 0) or (first lt 1)
    if wrong_way = 1
      set near_wrong = 1
    else
      if none = 1
        set near_open = 1
      else
        if lost = 1
          set near_wrong = 1
        else
          let before = first - 1
          let t1 = time[$&before]
          let t2 = time[$&first]
          let s1 = split[$&before]
          let s2 = split[$&first]
          let tsplit = t1 + ($vhalf - s1) * (t2 - t1) / (s2 - s1)
          let margin = (tckf - tsplit) * 1e9
          echo "near run $sign: split at $&tsplit s, CKC falls at $&tckf s"
          if margin lt $narrowest
            set narrowest = "$&margin"
          end
        end
      end
    end
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let ua = $unit * 1e6
echo "reference_unit_ua = $&ua"
if $failed eq 1
  echo "trip_failed = 1"
else
  if $wrong eq 1
    echo "resolve_wrong = 1"
  else
    echo "time_ns = $slowest"
    echo "slack_ns = $least"
  end
  if $near_wrong eq 1
    echo "near_wrong = 1"
  else
    if $near_open eq 1
      echo "split_failed = 1"
    else
      echo "y_split_margin_ns = $narrowest"
    end
  end
end
.endc

.end
