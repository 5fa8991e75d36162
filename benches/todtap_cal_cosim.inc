* Calibration FSM in Icarus through d_cosim

* The ivlng shim maps the ports of rtl/todtap_cal.sv by declaration order.
* The d_cosim input vector holds the input ports and the output vector holds
* the output ports, each in the order of the module header. A vector port
* takes one slot for each bit, most significant bit first, so sel[5:0] is
* sel5 sel4 sel3 sel2 sel1 sel0.
*
* | slot | input     | slot | output        |
* |------|-----------|------|---------------|
* | 0    | clk       | 0-5  | sel_tree[5:0] |
* | 1    | rst_n     | 6    | cal_mode      |
* | 2    | cal_start | 7-12 | taps[5:0]     |
* | 3-8  | sel[5:0]  | 13   | cal_busy      |
* | 9    | early     |      |               |
*
* Build $ROOT/build/todtap_cal.vvp with make first. signoff replaces $ROOT
* with the project root and copies the .vvp file into each run folder. A plain
* ngspice run needs the same substitution (make test-cosim replaces $ROOT with
* "." and runs in a copy of the layout). ngspice folds the case of the .model
* line, so an absolute path works only if it has no upper-case letters. A
* missing .vvp file gives only a warning about mismatched port counts, and
* every output then stays low.
*
* The bridge thresholds are referred to node 0, so vss must be node 0.

* Inputs to the digital domain
acal_in [clk rst_n cal_start sel5 sel4 sel3 sel2 sel1 sel0 early]
+ [fsm_d_clk fsm_d_rst_n fsm_d_cal_start fsm_d_sel5 fsm_d_sel4 fsm_d_sel3
+ fsm_d_sel2 fsm_d_sel1 fsm_d_sel0 fsm_d_early] todtap_cal_adc
.model todtap_cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

* FSM
acal_fsm [fsm_d_clk fsm_d_rst_n fsm_d_cal_start fsm_d_sel5 fsm_d_sel4
+ fsm_d_sel3 fsm_d_sel2 fsm_d_sel1 fsm_d_sel0 fsm_d_early]
+ [fsm_d_sel_tree5 fsm_d_sel_tree4 fsm_d_sel_tree3 fsm_d_sel_tree2
+ fsm_d_sel_tree1 fsm_d_sel_tree0 fsm_d_cal_mode fsm_d_taps5 fsm_d_taps4
+ fsm_d_taps3 fsm_d_taps2 fsm_d_taps1 fsm_d_taps0 fsm_d_cal_busy] todtap_cal_vvp
.model todtap_cal_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/todtap_cal.vvp"] delay=30p

* Outputs to the analog domain
acal_out [fsm_d_sel_tree5 fsm_d_sel_tree4 fsm_d_sel_tree3 fsm_d_sel_tree2
+ fsm_d_sel_tree1 fsm_d_sel_tree0 fsm_d_cal_mode fsm_d_taps5 fsm_d_taps4
+ fsm_d_taps3 fsm_d_taps2 fsm_d_taps1 fsm_d_taps0 fsm_d_cal_busy]
+ [fsm_a_sel_tree5 fsm_a_sel_tree4 fsm_a_sel_tree3 fsm_a_sel_tree2
+ fsm_a_sel_tree1 fsm_a_sel_tree0 fsm_a_cal_mode fsm_a_taps5 fsm_a_taps4
+ fsm_a_taps3 fsm_a_taps2 fsm_a_taps1 fsm_a_taps0 fsm_a_cal_busy] todtap_cal_dac
.model todtap_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* Output drivers
xfsm_sel_tree5 sel_tree5 fsm_a_sel_tree5 vdd vss sg13g2_buf_2
xfsm_sel_tree4 sel_tree4 fsm_a_sel_tree4 vdd vss sg13g2_buf_2
xfsm_sel_tree3 sel_tree3 fsm_a_sel_tree3 vdd vss sg13g2_buf_2
xfsm_sel_tree2 sel_tree2 fsm_a_sel_tree2 vdd vss sg13g2_buf_2
xfsm_sel_tree1 sel_tree1 fsm_a_sel_tree1 vdd vss sg13g2_buf_2
xfsm_sel_tree0 sel_tree0 fsm_a_sel_tree0 vdd vss sg13g2_buf_2
xfsm_cal_mode cal_mode fsm_a_cal_mode vdd vss sg13g2_buf_2
xfsm_taps5 taps5 fsm_a_taps5 vdd vss sg13g2_buf_2
xfsm_taps4 taps4 fsm_a_taps4 vdd vss sg13g2_buf_2
xfsm_taps3 taps3 fsm_a_taps3 vdd vss sg13g2_buf_2
xfsm_taps2 taps2 fsm_a_taps2 vdd vss sg13g2_buf_2
xfsm_taps1 taps1 fsm_a_taps1 vdd vss sg13g2_buf_2
xfsm_taps0 taps0 fsm_a_taps0 vdd vss sg13g2_buf_2
xfsm_cal_busy cal_busy fsm_a_cal_busy vdd vss sg13g2_buf_2
