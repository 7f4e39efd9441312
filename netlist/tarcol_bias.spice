* ----------------------------------------------------------------------------
* tarcol_bias.spice : unit bias voltages from IBIAS
* ----------------------------------------------------------------------------
* VBN biases a unit sink (sg13_lv_nmos 4u/4u) at the IBIAS current, and VBP
* a unit source (sg13_lv_pmos 8u/2u) at the same current.

.subckt tarcol_bias IBIAS VBN VBP VDD VSS

* NMOS diode, sink geometry widened by 3 %
* The diode runs at VDS = VGS (0.42 V) while a cell sink runs near 0.58 V at
* the trim point, and the sink's output conductance (0.22 per volt of its
* current) would put the cells 3.7 % above IBIAS. The wider diode lowers VBN
* so that a unit sink at the trim point carries IBIAS.
xmnd   IBIAS IBIAS VSS VSS sg13_lv_nmos w=4.13u l=4u

* VBN filter, about 27 kOhm and 9.6 pF
* Each switching cell couples about 2.4 fF of sink gate-drain capacitance
* into VBN. The large capacitor holds the kick of a full column step to about
* 0.2 mV, where 1.35 pF let it reach 1 mV (0.9 % of every unit current).
xrbn   IBIAS VBN   VSS      rppd w=0.5u l=50u
xcbn   VBN   VSS            cap_cmim w=80u l=80u

* NMOS-to-PMOS mirror, sink and source geometry
xmnm   VBP   VBN   VSS VSS sg13_lv_nmos w=4u l=4u
xmpd   VBP   VBP   VDD VDD sg13_lv_pmos w=8u l=2u

* VBP decoupling against DAC switching and the slices' kick
* A full-scale code step swings the seven slices' follower outputs, whose
* current sources hang on VBP, and the ladder's sources turn VBP's move into
* a reference error (0.5 mV of VBP is about 0.4 % of the reference). On the
* cascoded, extracted column 3.75 pF let the kick at the next evaluation
* reach 0.031 LSB at ss; 7.8 pF holds it to 0.023 LSB. MIM, which can sit
* over the bias devices.
xcbp   VBP   VDD            cap_cmim w=72u l=72u

.ends tarcol_bias
