* ----------------------------------------------------------------------------
* trim_cosim.spice : trim controller co-simulated in ngspice
* ----------------------------------------------------------------------------
* The deck must define vdd and include the kit standard cells. The
* controller's clock d_clk is a digital node, which the deck drives from an
* XSPICE oscillator: an analog clock through the input bridge made the
* analog solver restart at four breakpoints a period, which cost a trim
* search about 40 % of its CPU time.
* @VVP@ stands for the absolute path of the compiled controller, which is
* built with iverilog -g2012 from the controller source. The path must hold
* no capital letter, because ngspice lowercases it, and a controller that
* fails to load leaves only warnings.

.subckt tarcol_trim_cosim d_clk rst_n start cmp4 conv
+ host_in7 host_in6 host_in5 host_in4 host_in3 host_in2 host_in1
+ host_test host_rep host_trim3 host_trim2 host_trim1 host_trim0 host_half load
+ in7 in6 in5 in4 in3 in2 in1 test rep half trim3 trim2 trim1 trim0 busy ok
+ VDD VSS

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

* One threshold at mid-supply and no band between in_low and in_high, so a
* slow edge never hands the controller an unknown level.
abridge_in [%vd(rst_n VSS) %vd(start VSS) %vd(cmp4 VSS) %vd(conv VSS)
+ %vd(host_in7 VSS) %vd(host_in6 VSS) %vd(host_in5 VSS) %vd(host_in4 VSS)
+ %vd(host_in3 VSS) %vd(host_in2 VSS) %vd(host_in1 VSS)
+ %vd(host_test VSS) %vd(host_rep VSS)
+ %vd(host_trim3 VSS) %vd(host_trim2 VSS) %vd(host_trim1 VSS) %vd(host_trim0 VSS)
+ %vd(host_half VSS) %vd(load VSS)]
+ [d_rst_n d_start d_cmp4 d_conv
+ d_host_in7 d_host_in6 d_host_in5 d_host_in4 d_host_in3 d_host_in2 d_host_in1
+ d_host_test d_host_rep d_host_trim3 d_host_trim2 d_host_trim1 d_host_trim0
+ d_host_half d_load] trim_input_bridge
.model trim_input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

* Vector order is the module's port order, each bus most significant bit first.
acontrol [d_clk d_rst_n d_start d_cmp4 d_conv
+ d_host_in7 d_host_in6 d_host_in5 d_host_in4 d_host_in3 d_host_in2 d_host_in1
+ d_host_test d_host_rep d_host_trim3 d_host_trim2 d_host_trim1 d_host_trim0
+ d_host_half d_load]
+ [d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_test d_rep d_half
+ d_trim3 d_trim2 d_trim1 d_trim0 d_busy d_ok] trim_controller
.model trim_controller d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=10p

* ----------------------------------------------------------------------------
* Output bridges and kit buffers
* ----------------------------------------------------------------------------

abridge_out [d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_test d_rep d_half
+ d_trim3 d_trim2 d_trim1 d_trim0 d_busy d_ok]
+ [%vd(a_in7 VSS) %vd(a_in6 VSS) %vd(a_in5 VSS) %vd(a_in4 VSS) %vd(a_in3 VSS)
+ %vd(a_in2 VSS) %vd(a_in1 VSS) %vd(a_test VSS) %vd(a_rep VSS) %vd(a_half VSS)
+ %vd(a_trim3 VSS) %vd(a_trim2 VSS) %vd(a_trim1 VSS) %vd(a_trim0 VSS)
+ %vd(a_busy VSS) %vd(a_ok VSS)] trim_output_bridge
.model trim_output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

xbuffer_in7   in7   a_in7   VDD VSS sg13g2_buf_1
xbuffer_in6   in6   a_in6   VDD VSS sg13g2_buf_1
xbuffer_in5   in5   a_in5   VDD VSS sg13g2_buf_1
xbuffer_in4   in4   a_in4   VDD VSS sg13g2_buf_1
xbuffer_in3   in3   a_in3   VDD VSS sg13g2_buf_1
xbuffer_in2   in2   a_in2   VDD VSS sg13g2_buf_1
xbuffer_in1   in1   a_in1   VDD VSS sg13g2_buf_1
xbuffer_test  test  a_test  VDD VSS sg13g2_buf_1
xbuffer_rep   rep   a_rep   VDD VSS sg13g2_buf_1
xbuffer_half  half  a_half  VDD VSS sg13g2_buf_1
xbuffer_trim3 trim3 a_trim3 VDD VSS sg13g2_buf_1
xbuffer_trim2 trim2 a_trim2 VDD VSS sg13g2_buf_1
xbuffer_trim1 trim1 a_trim1 VDD VSS sg13g2_buf_1
xbuffer_trim0 trim0 a_trim0 VDD VSS sg13g2_buf_1
xbuffer_busy  busy  a_busy  VDD VSS sg13g2_buf_1
xbuffer_ok    ok    a_ok    VDD VSS sg13g2_buf_1

.ends tarcol_trim_cosim
