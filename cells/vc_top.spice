.subckt vc_top VDD VSS EN MODE CLK READY

Xbias VDD VSS ENI VREF VREFC VBP VBPC VBT BIASOK vc_bias
Xtiming VDD VSS VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xcomp VDD VSS HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT vc_comp
Xtff VDD VSS EN MODE BIASOK OUT ENI HOLD SELA SELB RSTA RSTB MODEI MODEIB CLK vc_tff
Xctrl VDD VSS CLK HOLD MODEI READY vc_ctrl

* WIRE LOADS BETWEEN BLOCKS
Cw_rampa RAMPA VSS 4f
Cw_rampb RAMPB VSS 4f
Cw_vrefc VREFC VSS 5f
Cw_vbp VBP VSS 10f
Cw_vbpc VBPC VSS 10f
Cw_vbt VBT VSS 6f
Cw_out OUT VSS 3f
Cw_sela SELA VSS 4f
Cw_selb SELB VSS 4f
Cw_rsta RSTA VSS 4f
Cw_rstb RSTB VSS 4f
Cw_modei MODEI VSS 8f
Cw_modeib MODEIB VSS 8f
Cw_hold HOLD VSS 4f
.ends vc_top
