* cosim_smoke.sp : trim search co-simulated against a behavioural comparator
* ----------------------------------------------------------------------------

.param vdd=1.2
.param target=11.4
.param volts_per_code=50m

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include trim_cosim.spice

* supplies
vdd vdd 0 {vdd}

* controller clock, digital at 100 MHz, rising at 2 ns and every period on
vclk_ctl clk_ctl 0 dc 1
aclk     clk_ctl clk logic_clock
.model logic_clock d_osc cntl_array=[0 2] freq_array=[100e6 100e6]
+ duty_cycle=0.5 init_phase=108 rise_delay=1p fall_delay=1p

* column CLK, reset and start through real edges
vconv  conv_src  0 pulse(0 {vdd} 7.3n 100p 100p 24.9n 50n)
vrst   rst_src   0 pwl(0 0 30n 0 30.2n {vdd})
vstart start_src 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0)
xbconv  conv  conv_src  vdd 0 sg13g2_buf_4
xbrst   rst_n rst_src   vdd 0 sg13g2_buf_1
xbstart start start_src vdd 0 sg13g2_buf_1

* host lines: IN = 1111000, TEST and REP low, no load
rhin7 host_in7 vdd 10k
rhin6 host_in6 vdd 10k
rhin5 host_in5 vdd 10k
rhin4 host_in4 vdd 10k
rhin3 host_in3 0 10k
rhin2 host_in2 0 10k
rhin1 host_in1 0 10k
rhtest host_test 0 10k
rhrep  host_rep  0 10k
rhtrim3 host_trim3 0 10k
rhtrim2 host_trim2 0 10k
rhtrim1 host_trim1 0 10k
rhtrim0 host_trim0 0 10k
rhhalf host_half 0 10k
rload  load      0 10k

xdut clk rst_n start cmp4 conv
+ host_in7 host_in6 host_in5 host_in4 host_in3 host_in2 host_in1
+ host_test host_rep host_trim3 host_trim2 host_trim1 host_trim0 host_half load
+ in7 in6 in5 in4 in3 in2 in1 test rep half trim3 trim2 trim1 trim0 busy ok
+ vdd 0 tarcol_trim_cosim

* ----------------------------------------------------------------------------
* Behavioural column and comparator four
* ----------------------------------------------------------------------------

* The reference stands for VBR as a code value, through 20 ns of RC.
bref ref_code 0 v = {volts_per_code} * (8 * (v(trim3) > {vdd/2}) + 4 * (v(trim2) > {vdd/2})
+ + 2 * (v(trim1) > {vdd/2}) + (v(trim0) > {vdd/2}) + 0.5 * (v(half) > {vdd/2}))
rref ref_code ref 20k
cref ref 0 1p

* The column reaches the target code only with the search selection.
bcol col 0 v = {volts_per_code * target} * (v(test) > {vdd/2}) * (v(rep) > {vdd/2})
+ * (v(in1) > {vdd/2}) * (v(in2) > {vdd/2}) * (v(in3) > {vdd/2})
+ * (v(in4) < {vdd/2}) * (v(in5) < {vdd/2}) * (v(in6) < {vdd/2}) * (v(in7) < {vdd/2})

* T[4] is decided at conv's rising edge and appears 6 ns later.
acompare [%vd(col ref)] [d_above] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aconv [%v(conv)] [d_conv] conv_bridge
.model conv_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adecide d_above d_conv NULL NULL d_cmp4 NULL decision
.model decision d_dff clk_delay=6n set_delay=1n reset_delay=1n ic=0
atoout [d_cmp4] [cmp4_src] cmp4_bridge
.model cmp4_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbcmp4 cmp4 cmp4_src vdd 0 sg13g2_buf_1

* next stage: column input loads
cin7 in7 0 5f
cin6 in6 0 5f
cin5 in5 0 5f
cin4 in4 0 5f
cin3 in3 0 5f
cin2 in2 0 5f
cin1 in1 0 5f
ctest test 0 5f
crep rep 0 5f
chalf half 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(trim3) v(trim2) v(trim1) v(trim0) v(half) v(busy) v(ok)
tran 1n 2.7u

meas tran busy_rise when v(busy)=0.6 rise=1
meas tran busy_fall when v(busy)=0.6 fall=1
meas tran trim3_end find v(trim3) at=2.65u
meas tran trim2_end find v(trim2) at=2.65u
meas tran trim1_end find v(trim1) at=2.65u
meas tran trim0_end find v(trim0) at=2.65u
meas tran half_end  find v(half)  at=2.65u
meas tran ok_end    find v(ok)    at=2.65u
meas tran busy_end  find v(busy)  at=2.65u

let code = 8 * (trim3_end gt 0.6) + 4 * (trim2_end gt 0.6) + 2 * (trim1_end gt 0.6) + (trim0_end gt 0.6)
let half_on = half_end gt 0.6
let ok_on = ok_end gt 0.6
let busy_on = busy_end gt 0.6
let search_ns = (busy_fall - busy_rise) * 1e9
echo "code = $&code"
echo "half = $&half_on"
echo "ok = $&ok_on"
echo "busy_end = $&busy_on"
echo "search_ns = $&search_ns"
.endc

.end
