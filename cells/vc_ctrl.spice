.subckt vc_ctrl VDD VSS CLK HOLD MODEI READY

* INPUT LOADS
* A kit buffer on each input stands for the first gate of the synthesised logic.
Xin_clk clk_b CLK VDD VSS sg13g2_buf_1
Xin_hold hold_b HOLD VDD VSS sg13g2_buf_1
Xin_mode mode_b MODEI VDD VSS sg13g2_buf_1

* LOGIC
* The RTL runs in Icarus through d_cosim. The bridges sample the buffered inputs at half the
* supply and hand READY to a kit buffer, so READY leaves with a kit cell's edges.
Ain [clk_b hold_b mode_b] [clk_d hold_d mode_d] vc_ctrl_in
Alogic [clk_d hold_d mode_d] [ready_d] null vc_ctrl_logic
Aout [ready_d] [ready_a] vc_ctrl_out
Xout READY ready_a VDD VSS sg13g2_buf_1

.model vc_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model vc_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/vc_ctrl.vvp"] delay=100p
.model vc_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends vc_ctrl
