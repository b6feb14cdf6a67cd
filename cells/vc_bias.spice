.subckt vc_bias VDD VSS ENI VREF VREFC VBP VBPC VBT BIASOK

* ENABLE
XEN1 ENIB ENI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XEN2 ENIB ENI VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* DIVIDER
* Forty equal rhigh units hold VREF at 14/40 of VDD. The lower taps give the sense thresholds
* of 89 % (D12H, one unit split in halves) and 29 % (DLOW) of the final current.
XDS DTOP ENIB VDD VDD sg13_lv_pmos w=4u l=0.13u  ; under 1 kohm against 7.4 Mohm
XD40 DTOP D39 VSS rhigh w=0.5u l=28u b=1  ; 185 kohm units, 160 nA at tt
XD39 D39 D38 VSS rhigh w=0.5u l=28u b=1
XD38 D38 D37 VSS rhigh w=0.5u l=28u b=1
XD37 D37 D36 VSS rhigh w=0.5u l=28u b=1
XD36 D36 D35 VSS rhigh w=0.5u l=28u b=1
XD35 D35 D34 VSS rhigh w=0.5u l=28u b=1
XD34 D34 D33 VSS rhigh w=0.5u l=28u b=1
XD33 D33 D32 VSS rhigh w=0.5u l=28u b=1
XD32 D32 D31 VSS rhigh w=0.5u l=28u b=1
XD31 D31 D30 VSS rhigh w=0.5u l=28u b=1
XD30 D30 D29 VSS rhigh w=0.5u l=28u b=1
XD29 D29 D28 VSS rhigh w=0.5u l=28u b=1
XD28 D28 D27 VSS rhigh w=0.5u l=28u b=1
XD27 D27 D26 VSS rhigh w=0.5u l=28u b=1
XD26 D26 D25 VSS rhigh w=0.5u l=28u b=1
XD25 D25 D24 VSS rhigh w=0.5u l=28u b=1
XD24 D24 D23 VSS rhigh w=0.5u l=28u b=1
XD23 D23 D22 VSS rhigh w=0.5u l=28u b=1
XD22 D22 D21 VSS rhigh w=0.5u l=28u b=1
XD21 D21 D20 VSS rhigh w=0.5u l=28u b=1
XD20 D20 D19 VSS rhigh w=0.5u l=28u b=1
XD19 D19 D18 VSS rhigh w=0.5u l=28u b=1
XD18 D18 D17 VSS rhigh w=0.5u l=28u b=1
XD17 D17 D16 VSS rhigh w=0.5u l=28u b=1
XD16 D16 D15 VSS rhigh w=0.5u l=28u b=1
XD15 D15 VREF VSS rhigh w=0.5u l=28u b=1
XD14 VREF D13 VSS rhigh w=0.5u l=28u b=1
XD13A D13 D12H VSS rhigh w=0.5u l=28.3u b=0  ; half unit, straight
XD13B D12H D12 VSS rhigh w=0.5u l=28.3u b=0
XD12 D12 D11 VSS rhigh w=0.5u l=28u b=1
XD11 D11 D10 VSS rhigh w=0.5u l=28u b=1
XD10 D10 D9 VSS rhigh w=0.5u l=28u b=1
XD9 D9 D8 VSS rhigh w=0.5u l=28u b=1
XD8 D8 D7 VSS rhigh w=0.5u l=28u b=1
XD7 D7 D6 VSS rhigh w=0.5u l=28u b=1
XD6 D6 D5 VSS rhigh w=0.5u l=28u b=1
XD5 D5 DLOW VSS rhigh w=0.5u l=28u b=1
XD4 DLOW D3 VSS rhigh w=0.5u l=28u b=1
XD3 D3 D2 VSS rhigh w=0.5u l=28u b=1
XD2 D2 D1 VSS rhigh w=0.5u l=28u b=1
XD1 D1 VSS VSS rhigh w=0.5u l=28u b=1
XDC VREF VSS cap_cmim w=4u l=4u

* VREF PRECHARGE
* While START is high a string of the same ratio at 1/60 of the resistance drives VREF and VREFC,
* so both are at their final value when BIASOK rises. The string's bottom stays on VSS through
* XPB, whose resistance is 7/13 of the top switch's, so the two switches drop out of the ratio.
* The taps are switched by short stacked NMOS, because the bare string or a long switch leaks
* into VREF at fast_hot.
XPT PTOP STARTB VDD VDD sg13_lv_pmos w=8u l=0.13u  ; about 250 ohm
XP20 PTOP P19 VSS rhigh w=2u l=8u b=0  ; 6 kohm units, wide against mismatch
XP19 P19 P18 VSS rhigh w=2u l=8u b=0
XP18 P18 P17 VSS rhigh w=2u l=8u b=0
XP17 P17 P16 VSS rhigh w=2u l=8u b=0
XP16 P16 P15 VSS rhigh w=2u l=8u b=0
XP15 P15 P14 VSS rhigh w=2u l=8u b=0
XP14 P14 P13 VSS rhigh w=2u l=8u b=0
XP13 P13 P12 VSS rhigh w=2u l=8u b=0
XP12 P12 P11 VSS rhigh w=2u l=8u b=0
XP11 P11 P10 VSS rhigh w=2u l=8u b=0
XP10 P10 P9 VSS rhigh w=2u l=8u b=0
XP9 P9 P8 VSS rhigh w=2u l=8u b=0
XP8 P8 PTAP VSS rhigh w=2u l=8u b=0
XP7 PTAP P6 VSS rhigh w=2u l=8u b=0
XP6 P6 P5 VSS rhigh w=2u l=8u b=0
XP5 P5 P4 VSS rhigh w=2u l=8u b=0
XP4 P4 P3 VSS rhigh w=2u l=8u b=0
XP3 P3 P2 VSS rhigh w=2u l=8u b=0
XP2 P2 P1 VSS rhigh w=2u l=8u b=0
XP1 P1 PBOT VSS rhigh w=2u l=8u b=0
XPB PBOT VDD VSS VSS sg13_lv_nmos w=6u l=0.13u  ; about 120 ohm, always on
XPA1 PTAP START PAM VSS sg13_lv_nmos w=0.15u l=0.13u
XPA2 PAM START VREF VSS sg13_lv_nmos w=0.15u l=0.13u
XPAD VREF STARTB VREF VSS sg13_lv_nmos w=0.15u l=0.13u  ; dummy, takes back the charge of XPA2
XPC1 PTAP START PCM VSS sg13_lv_nmos w=0.3u l=0.13u  ; charges the VREFC decap in about 0.5 us
XPC2 PCM START VREFC VSS sg13_lv_nmos w=0.3u l=0.13u

* COMPARATOR REFERENCE
XRC VREF VREFC VSS rhigh w=0.5u l=20u b=16  ; 1.1 Mohm
XCC VREFC VSS cap_cmim w=36.5u l=36.5u  ; 2 pF against comparator kickback

* REFERENCE DIODE
* Three units carry Iref, so VBP is a diode node in every mode. A fourth unit would lift the VBP
* pole but cost 0.35 uA, which the voice-detect current budget does not have. The loop corrects
* the diode's and the sink's own mismatch, so each is one device with m, which also means one
* mismatch draw and fewer devices to evaluate.
XRD RD VBP VDD VDD sg13_lv_pmos w=2u l=4u m=3  ; the vc_timing unit
XRK VBP VBPC RD VDD sg13_lv_pmos w=2u l=1u m=3

* SINK
* Weak to moderate inversion, so NG sits 0.25 to 0.37 V above VSS, well under the OTA's output
* ceiling.
XSK VBP NG VSS VSS sg13_lv_nmos w=1u l=8u m=3

* COPY INTO R
* Only these three units set Iref. Their mismatch against the vc_timing outputs moves the
* frequency at a gm/I of about 13 per volt, about 0.6 % of sigma at the unit's own size by the
* kit's formula, so they keep its W/L at four times its area. R takes up the longer channel's
* systematic shift, and the MIM on NG grew from 3 to 4 pF for their gate capacitance on VBP.
XCU1 CS1 VBP VDD VDD sg13_lv_pmos w=4u l=8u  ; the vc_timing unit's W/L at four times its area
XCU2 CS2 VBP VDD VDD sg13_lv_pmos w=4u l=8u
XCU3 CS3 VBP VDD VDD sg13_lv_pmos w=4u l=8u
XCK1 VR VBPC CS1 VDD sg13_lv_pmos w=2u l=1u
XCK2 VR VBPC CS2 VDD sg13_lv_pmos w=2u l=1u
XCK3 VR VBPC CS3 VDD sg13_lv_pmos w=2u l=1u
XRR VR RB VSS rppd w=0.5u l=19.29u b=38  ; 396 kohm, Iref = VREF/R, centred on the extracted ramps

* BENCH PROBES
VSENSE RB VSS 0
VLOOP VRG VR 0
ILOOP VSS VRG 0

* OTA
* VR goes to the output side, because the sink inverts. The compensation MIM on NG is sized at
* slow_cold in voice-detect mode, where the switched-off units of vc_timing add about 30 % to
* the capacitance on VBP.
XOT OTS VBP VDD VDD sg13_lv_pmos w=0.5u l=4u  ; about Iref/10, small gate on VBP
XO1 OND VREF OTS VDD sg13_lv_pmos w=4u l=4u  ; weak inversion, 0.8 mV offset sigma
XO2 NG VRG OTS VDD sg13_lv_pmos w=4u l=4u
XO3 OND OND VSS VSS sg13_lv_nmos w=2u l=8u  ; mirror pole above 1 MHz
XO4 NG OND VSS VSS sg13_lv_nmos w=2u l=8u
XCN NG VSS cap_cmim w=52u l=52u  ; 4 pF

* TAIL AND CASCODE BIAS
* XNO copies the sink, so VBT and VBPC carry Iref as soon as NG is preset. During the preset
* VBPC is clamped one NMOS VGS above VSS, because cascodes pinched by a VBPC still at VDD let
* the sink drag VBP far below its final value.
XVT VBT VBT VDD VDD sg13_lv_pmos w=4u l=1u  ; the device vc_comp copies
XVX VBT VBPC VSS rppd w=0.5u l=16.15u b=23  ; 207 kohm, tracks R
XNO VBPC NG VSS VSS sg13_lv_nmos w=1u l=8u m=3  ; three sink units, Iref; sets no ratio
XVC VDD VBPC cap_cmim w=20u l=20u
XVS VBPC START VCL VSS sg13_lv_nmos w=1u l=0.13u
XVL VCL VCL VSS VSS sg13_lv_nmos w=1u l=1u

* STANDBY
XQP VBP ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQT VBT ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQC VBPC ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQG1 NG ENIB QGM VSS sg13_lv_nmos w=0.3u l=0.13u  ; stacked, NG is the OTA's high-impedance output
XQG2 QGM ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* PRESET
* START presets NG to the voltage of eight sink units fed by an rppd current. The preset lands
* at 1.13 to 1.37 times the final sink current over the corners and crossings, so the OTA trims
* from just above instead of slewing its MIM. Nearly three times the sink's size charges the
* MIM in 0.2 to 0.4 us. NG is switched to the diode, never VBP, so the sense below sees only
* the real current.
XNS NST STARTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNR NST NGP VSS rppd w=0.5u l=20.05u b=21  ; 231 kohm, tracks R
XND NGP NGP VSS VSS sg13_lv_nmos w=1u l=8u m=8  ; eight sink units, one draw
XNW1 NGP START NWM VSS sg13_lv_nmos w=0.5u l=0.13u  ; stacked against leakage into NG
XNW2 NWM START NG VSS sg13_lv_nmos w=0.5u l=0.13u

* FAULT
* FAULT is high unless current flows (NG above about 5 % of its final current) and the supply
* can run a PMOS pair at VREF. Its pull-up needs no Iref, so zero current reads as not OK by
* construction.
XFU1 FAULT ENIB FUM VDD sg13_lv_pmos w=0.15u l=40u  ; two in series, about 60 nA at tt
XFU2 FUM ENIB VDD VDD sg13_lv_pmos w=0.15u l=40u
XFS FAULT ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XFZ FAULT NG FZM VSS sg13_lv_nmos w=1u l=8u  ; sink unit
XFV FZM SUPOK VSS VSS sg13_lv_nmos w=1u l=1u
XFI FAULTB FAULT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XFJ FAULTB FAULT VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SUPPLY CHECK
* During the preset a PMOS with its gate at VREF, like the input pairs, must outrun a copy of the
* preset current before SUPOK rises. It passes near 0.9 V at slow_cold and 0.65 V at fast_hot,
* where vc_comp can run. Once the preset has ended nothing pulls SUPOK down.
XSA SUPOK VREF VDD VDD sg13_lv_pmos w=0.5u l=8u
XSB SUPOK NGP VSS VSS sg13_lv_nmos w=0.5u l=8u  ; about 1/20 of the preset current

* SENSE
* VR against D12H while the preset runs, against DLOW once it has ended, so the preset ends at
* 89 % of the current and re-arms below 29 %. FAULT resets SEN and pulls SENB up, since the
* comparator's tail and XG2 are copies of Iref. The MIMs give SEN and SENB a defined slope.
XH1 VTH SENB HM1 VSS sg13_lv_nmos w=0.15u l=0.13u
XH2 HM1 SENB D12H VSS sg13_lv_nmos w=0.15u l=0.13u
XH3 VTH RUN HM2 VSS sg13_lv_nmos w=0.15u l=0.13u
XH4 HM2 RUN DLOW VSS sg13_lv_nmos w=0.15u l=0.13u
XKT KTS VBP VDD VDD sg13_lv_pmos w=0.5u l=4u  ; about Iref/10
XK1 KND VR KTS VDD sg13_lv_pmos w=1u l=1u  ; small, for a fast trip
XK2 SEN VTH KTS VDD sg13_lv_pmos w=1u l=1u
XK3 KND KND VSS VSS sg13_lv_nmos w=0.5u l=2u
XK4 SEN KND VSS VSS sg13_lv_nmos w=0.5u l=2u
XKR SEN FAULT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCSA SEN VSS cap_cmim w=3.7u l=3.7u  ; 20 fF
XG1 SENB SEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XG2 SENB VBP VDD VDD sg13_lv_pmos w=0.5u l=32u  ; about Iref/80
XG3 SENB FAULTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCSB SENB VSS cap_cmim w=3.7u l=3.7u  ; 20 fF
XI1 RUN SENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XI2 RUN SENB VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* START
* START = ENI and not RUN
XT1 START ENIB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XT2 START RUN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XT3 START RUN TM VDD sg13_lv_pmos w=1.12u l=0.13u
XT4 TM ENIB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XT5 STARTB START VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XT6 STARTB START VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* BIASOK
* BIASOK = ENI and RUN, so it rises as the preset ends
XB1 OKN ENIB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB2 OKN SENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB3 OKN SENB BM VDD sg13_lv_pmos w=1.12u l=0.13u
XB4 BM ENIB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XB5 HOLDI OKN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB6 HOLDI OKN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XB7 BIASOK HOLDI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB8 BIASOK HOLDI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends vc_bias
