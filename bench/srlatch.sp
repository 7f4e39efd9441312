* srlatch.sp : unstable-state SR latch, reset levels and resolution
* ----------------------------------------------------------------------------

.param vdd=1.2
.param dv=10m
.param tclk=50n

* supplies
vdd vdd 0 {vdd}

* CKL from a kit buffer, high in reset, falling 4 ns after the evaluation starts
vckl ckl_src 0 pulse({vdd} 0 {tclk/2+4n} 100p 100p {tclk/2-4n} {tclk})
xbckl ckl ckl_src vdd 0 sg13g2_buf_4

* comparator latch nodes, precharged to VDD, then split by dv about mid-rail
* Each is driven through 2 kOhm, about a latch inverter's output resistance.
voutp outp_src 0 pwl(0 {vdd} {tclk/2} {vdd} {tclk/2+1n} {vdd/2-dv/2})
voutn outn_src 0 pwl(0 {vdd} {tclk/2} {vdd} {tclk/2+1n} {vdd/2+dv/2})
routp outp_src outp 2k
routn outn_src outn 2k

xdut outp outn ckl y yb vdd 0 tarcol_srlatch

* next stage: output latch input load and 3 fF of wire each
* The latch is drawn inside the slice, so its own netlist carries no wire
* loads and the column benches take its extracted wiring from the slice.
cly y  0 5f
clyb yb 0 5f

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
set num_threads=1
save v(outp) v(outn) v(ckl) v(y) v(yb) v(xdut.x) v(xdut.xb)
option method=gear reltol=1e-4

* reset levels
alterparam dv=20m
reset
tran 10p 40n
meas tran vsup     find v(vdd)     at=1n
meas tran x_reset  find v(xdut.x)  at=24n
meas tran xb_reset find v(xdut.xb) at=24n
meas tran y_reset  find v(y)  at=24n
meas tran yb_reset find v(yb) at=24n

* levels as a share of the supply, X and XB at most 0.1, Y and YB at least 0.9
let x_share  = max(x_reset, xb_reset) / vsup
let y_share  = min(y_reset, yb_reset) / vsup
echo "reset_x_share = $&x_share"
echo "reset_y_share = $&y_share"
set vs = "$&vsup"

* resolution: smallest split decided right within 3 ns of CKL falling, both signs
* Control vectors live in one plot each, so loop state is kept in shell variables.
set failed = 0
set smallest = 1
foreach d 0.05 0.02 0.01 0.005 0.002 0.001 0.0005 0.0002 0.0001
  foreach pol 1 -1
    let dsign = $d * $pol
    alterparam dv = $&dsign
    reset
    tran 10p 33n
    meas tran ya  find v(y)  at=32n
    meas tran yba find v(yb) at=32n
    if $pol gt 0
      let right = (ya lt 0.1*$vs) and (yba gt 0.9*$vs)
    else
      let right = (yba lt 0.1*$vs) and (ya gt 0.9*$vs)
    end
    if right = 0
      set failed = 1
    end
  end
  if $failed = 0
    set smallest = $d
  end
end
let smallest_mv = $smallest * 1000
echo "smallest_mv = $&smallest_mv"
.endc

.end
