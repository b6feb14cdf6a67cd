.subckt vc_ctrl VDD VSS CLK HOLD MODEI READY

* PIN VIEW
* For benches that do not check READY. The inputs carry the same kit buffers as in the
* co-simulation view, and READY stays low. The logic's bridges and events would cost these
* benches about 40 % more CPU time.
Xin_clk clk_b CLK VDD VSS sg13g2_buf_1
Xin_hold hold_b HOLD VDD VSS sg13g2_buf_1
Xin_mode mode_b MODEI VDD VSS sg13g2_buf_1
Xout READY VSS VDD VSS sg13g2_buf_1
.ends vc_ctrl
