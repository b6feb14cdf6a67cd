.subckt vc_timing VDD VSS VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB

* RAMP A MIRROR OUTPUT
XMA0 SA0 VBP VDD VDD sg13_lv_pmos w=2u l=4u  ; same unit as the three reference units in vc_bias, 2 um wide against W spread
XMA1 SA1 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMA2 SA2 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMA3 SA3 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMA4 SA4 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMA5 SA5 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMA6 SA6 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMA7 SA7 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XCA0 RAMPA VBPC SA0 VDD sg13_lv_pmos w=2u l=1u  ; cascode per unit, always on, m = 2/3
XCA1 RAMPA VBPC SA1 VDD sg13_lv_pmos w=2u l=1u
XCA2 RAMPA GA SA2 VDD sg13_lv_pmos w=2u l=1u  ; cascodes of the performance group, m = 8/3 with all eight
XCA3 RAMPA GA SA3 VDD sg13_lv_pmos w=2u l=1u
XCA4 RAMPA GA SA4 VDD sg13_lv_pmos w=2u l=1u
XCA5 RAMPA GA SA5 VDD sg13_lv_pmos w=2u l=1u
XCA6 RAMPA GA SA6 VDD sg13_lv_pmos w=2u l=1u
XCA7 RAMPA GA SA7 VDD sg13_lv_pmos w=2u l=1u

* RAMP A MODE SWITCH
XTNA GAS MODEI VBPC VSS sg13_lv_nmos w=0.5u l=0.13u  ; small transmission gate, DC path only
XTPA GAS MODEIB VBPC VDD sg13_lv_pmos w=0.5u l=0.13u
XGRA GA GAS VSS rhigh w=0.5u l=100u b=14  ; about 4.3 Mohm, lowers GA slowly so the switched units leave triode without kicking VBP and VBPC
XPUA GA MODEI VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; turns the six cascodes off in voice-detect mode

* RAMP A CAPACITOR AND RESET
XCAPA0 RAMPA VSS cap_cmim w=18.37u l=18.37u  ; two units of a common-centroid array, 1.02 pF in all
XCAPA1 RAMPA VSS cap_cmim w=18.37u l=18.37u
XRSA RAMPA RSTA VSS VSS sg13_lv_nmos w=1.4u l=0.13u  ; start within 2 mV, leakage about 1.4 nA at fast_hot

* RAMP B MIRROR OUTPUT
XMB0 SB0 VBP VDD VDD sg13_lv_pmos w=2u l=4u  ; same unit as the three reference units in vc_bias, 2 um wide against W spread
XMB1 SB1 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMB2 SB2 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMB3 SB3 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMB4 SB4 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMB5 SB5 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMB6 SB6 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XMB7 SB7 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XCB0 RAMPB VBPC SB0 VDD sg13_lv_pmos w=2u l=1u  ; cascode per unit, always on, m = 2/3
XCB1 RAMPB VBPC SB1 VDD sg13_lv_pmos w=2u l=1u
XCB2 RAMPB GB SB2 VDD sg13_lv_pmos w=2u l=1u  ; cascodes of the performance group, m = 8/3 with all eight
XCB3 RAMPB GB SB3 VDD sg13_lv_pmos w=2u l=1u
XCB4 RAMPB GB SB4 VDD sg13_lv_pmos w=2u l=1u
XCB5 RAMPB GB SB5 VDD sg13_lv_pmos w=2u l=1u
XCB6 RAMPB GB SB6 VDD sg13_lv_pmos w=2u l=1u
XCB7 RAMPB GB SB7 VDD sg13_lv_pmos w=2u l=1u

* RAMP B MODE SWITCH
XTNB GBS MODEI VBPC VSS sg13_lv_nmos w=0.5u l=0.13u  ; small transmission gate, DC path only
XTPB GBS MODEIB VBPC VDD sg13_lv_pmos w=0.5u l=0.13u
XGRB GB GBS VSS rhigh w=0.5u l=100u b=14  ; about 4.3 Mohm, lowers GB slowly so the switched units leave triode without kicking VBP and VBPC
XPUB GB MODEI VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; turns the six cascodes off in voice-detect mode

* RAMP B CAPACITOR AND RESET
XCAPB0 RAMPB VSS cap_cmim w=18.37u l=18.37u  ; two units of a common-centroid array, 1.02 pF in all
XCAPB1 RAMPB VSS cap_cmim w=18.37u l=18.37u
XRSB RAMPB RSTB VSS VSS sg13_lv_nmos w=1.4u l=0.13u  ; start within 2 mV, leakage about 1.4 nA at fast_hot
.ends vc_timing
