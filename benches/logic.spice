* Logic for the whole-loop benches and pfd_rearm. loop.py and signoff replace the .vvp path below with a link in the run folder, since ngspice lowers the case of the path.

* It needs build/rtl/phaseloop_logic.vvp from `make rtl` and the parameter
* vdig, the supply on vccd. The including deck includes the kit's
* sky130_fd_sc_hd.spice for the gates here; this file does not.
* phase_control and feedback_divider run in one d_cosim instance, because a
* second Icarus instance in the same ngspice run crashes it. The instance
* holds all of their logic but the last cell of each, and those two cells,
* the reference clock gate and the divider's last flop, are the kit's
* transistors here, as in the product: an XSPICE bridge places an edge only
* to within a time step, and that lateness moved the locked output phase.
*
* rst_n is also the reset of the divider's last flop, so it must be low at
* the operating point, where it holds that flop in a defined state. The
* clock gate's latch is open while clk320 is low, as it is at the operating
* point and until the counter runs, so the enable defines it. Icarus starts
* with every input at 0 and resets the idle counter only on a falling
* rst_n, so the including deck raises rst_n briefly before it holds it low.
.subckt logic vccd vssd clk320 rst_n en load word5 word4 word3 word2 word1 word0 vco_clk ref fb

* clock receivers
* Each clock enters through a gate, so the VCO's out buffer sees a real
* clock pin and the bridge sees a sharp edge.
Xclk320 clk320 vssd vssd vccd vccd clk320_pin sky130_fd_sc_hd__buf_2
Xvco_clk vco_clk vssd vssd vccd vccd vco_clk_pin sky130_fd_sc_hd__buf_2

* inputs
Ainputs [%vd(clk320_pin vssd) %vd(rst_n vssd) %vd(en vssd) %vd(load vssd)
+ %vd(word5 vssd) %vd(word4 vssd) %vd(word3 vssd) %vd(word2 vssd) %vd(word1 vssd) %vd(word0 vssd)
+ %vd(vco_clk_pin vssd)]
+ [d_clk320 d_rst_n d_en d_load d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_vco_clk] logic_in

* logic, in port order with vectors most significant bit first
Alogic [d_clk320 d_rst_n d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 d_load d_en d_vco_clk]
+ [d_ref_gate d_fb_d] phaseloop_logic

* output drivers: the clock gate's enable and the last flop's D
Aoutputs [d_ref_gate d_fb_d] [%vd(ref_gate vssd) %vd(fb_d vssd)] logic_out

* The product's last stages. ref is clk320 through the clock gate, so every
* ref edge is a clk320 edge through one cell, and fb is the divider's last
* flop, clocked by vco_clk. The enable and D change 100 ps after their clock
* edge and are taken a count or a vco_clk period later.
Xref_gate clk320_pin ref_gate vssd vssd vccd vccd ref_q sky130_fd_sc_hd__dlclkp_1
Xfb_flop vco_clk_pin fb_d rst_n vssd vssd vccd vccd fb_q sky130_fd_sc_hd__dfrtp_1
Xref ref_q vssd vssd vccd vccd ref sky130_fd_sc_hd__buf_2
Xfb fb_q vssd vssd vccd vccd fb sky130_fd_sc_hd__buf_2

* Every XSPICE delay is set, because the 1 ns defaults would put about 2.5 ns
* between each clock edge and the logic's answer, a delay that no circuit
* has. The input bridges get 1 ps, since the receivers are already real gates.
* d_cosim gets 100 ps for the clock to output of the flops. With 10 ps there,
* Icarus met the analog time going back by a few picoseconds after some
* rejected steps and printed "time reversal" errors, which void a run.
* The 50 ps output ramp is about the edge of a flop output into a gate.
.model logic_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=50p t_fall=50p
.model phaseloop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phaseloop_logic.vvp"] delay=100p

.ends logic
