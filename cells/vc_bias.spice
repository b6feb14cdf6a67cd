.subckt vc_bias VDD VSS ENI VREF VREFC VBP VBPC VBT BIASOK

* ENABLE
XEN1 ENIB ENI VSS VSS sg13_lv_nmos w=0.74u l=0.13u  ; kit inverter sizes
XEN2 ENIB ENI VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* DIVIDER
* Forty equal rhigh units hold VREF at 14/40 of VDD over the sheet spread. The lower taps at 7 and
* 4 units give the sense thresholds of 50 % and 29 % of the final current.
XDS DTOP ENIB VDD VDD sg13_lv_pmos w=1u l=0.13u  ; a few kohm against 7.5 Mohm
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
XD13 D13 D12 VSS rhigh w=0.5u l=28u b=1
XD12 D12 D11 VSS rhigh w=0.5u l=28u b=1
XD11 D11 D10 VSS rhigh w=0.5u l=28u b=1
XD10 D10 D9 VSS rhigh w=0.5u l=28u b=1
XD9 D9 D8 VSS rhigh w=0.5u l=28u b=1
XD8 D8 DHALF VSS rhigh w=0.5u l=28u b=1
XD7 DHALF D6 VSS rhigh w=0.5u l=28u b=1
XD6 D6 D5 VSS rhigh w=0.5u l=28u b=1
XD5 D5 DLOW VSS rhigh w=0.5u l=28u b=1
XD4 DLOW D3 VSS rhigh w=0.5u l=28u b=1
XD3 D3 D2 VSS rhigh w=0.5u l=28u b=1
XD2 D2 D1 VSS rhigh w=0.5u l=28u b=1
XD1 D1 VSS VSS rhigh w=0.5u l=28u b=1
XDC VREF VSS cap_cmim w=4u l=4u  ; with the OTA gate, 0.37 us at slow_cold

* VREF PRECHARGE
* The same 13 to 7 ratio at about 1/130 of the resistance drives VREF, and VREFC through the
* bypass, while START is high. Both are then at their final value when BIASOK rises, so the decap
* never drags VREF through the series resistor.
XSS1 SMID STARTB VDD VDD sg13_lv_pmos w=4u l=0.5u  ; stacked and long, to keep leakage off VREF at fast_hot
XSS2 STOP STARTB SMID VDD sg13_lv_pmos w=4u l=0.5u
XS20 STOP S19 VSS rhigh w=1u l=1.6u  ; 2.4 kohm units, 30 ns with the decap at slow_cold
XS19 S19 S18 VSS rhigh w=1u l=1.6u
XS18 S18 S17 VSS rhigh w=1u l=1.6u
XS17 S17 S16 VSS rhigh w=1u l=1.6u
XS16 S16 S15 VSS rhigh w=1u l=1.6u
XS15 S15 S14 VSS rhigh w=1u l=1.6u
XS14 S14 S13 VSS rhigh w=1u l=1.6u
XS13 S13 S12 VSS rhigh w=1u l=1.6u
XS12 S12 S11 VSS rhigh w=1u l=1.6u
XS11 S11 S10 VSS rhigh w=1u l=1.6u
XS10 S10 S9 VSS rhigh w=1u l=1.6u
XS9 S9 S8 VSS rhigh w=1u l=1.6u
XS8 S8 VREF VSS rhigh w=1u l=1.6u
XS7 VREF S6 VSS rhigh w=1u l=1.6u
XS6 S6 S5 VSS rhigh w=1u l=1.6u
XS5 S5 S4 VSS rhigh w=1u l=1.6u
XS4 S4 S3 VSS rhigh w=1u l=1.6u
XS3 S3 S2 VSS rhigh w=1u l=1.6u
XS2 S2 S1 VSS rhigh w=1u l=1.6u
XS1 S1 SBOT VSS rhigh w=1u l=1.6u
XSN1 SBOT START SNM VSS sg13_lv_nmos w=4u l=0.13u  ; short, because long lv NMOS leak more when hot
XSN2 SNM START VSS VSS sg13_lv_nmos w=4u l=0.13u

* COMPARATOR REFERENCE
XRC VREF VREFC VSS rhigh w=0.5u l=20u b=16  ; 1.1 Mohm
XCC VREFC VSS cap_cmim w=36.5u l=36.5u  ; 2 pF against comparator kickback
XBY VREF START VREFC VSS sg13_lv_nmos w=1u l=0.13u  ; bypass during start-up

* REFERENCE BRANCH
XR1 RS1 VBP VDD VDD sg13_lv_pmos w=2u l=4u  ; reference units, Iref/3 each
XR2 RS2 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XR3 RS3 VBP VDD VDD sg13_lv_pmos w=2u l=4u
XRC1 VR VBPC RS1 VDD sg13_lv_pmos w=2u l=1u  ; cascodes as in vc_timing
XRC2 VR VBPC RS2 VDD sg13_lv_pmos w=2u l=1u
XRC3 VR VBPC RS3 VDD sg13_lv_pmos w=2u l=1u
XRR VR RB VSS rppd w=0.5u l=19.5u b=38  ; 400 kohm, Iref = VREF/R

* BENCH PROBES
* Zero sources for the bench: VSENSE reads Iref, VLOOP and ILOOP inject for loop gain (Tian).
VSENSE RB VSS 0
VLOOP VRG VR 0
ILOOP VSS VRG 0

* OTA
* NMOS input, so the output reaches VBP at fast_hot (near VDD) with every device saturated. The
* loads run at the density of the mirror units, so OND sits at VBP and the pair sees equal VDS.
* There is no compensation capacitor, because the mirror gates on VBP (about 1 pF with
* vc_timing) already set the dominant pole.
XOT OTS NG VSS VSS sg13_lv_nmos w=0.5u l=4u  ; Iref/12
XO1 OND VRG OTS VSS sg13_lv_nmos w=4u l=8u  ; 1 mV offset sigma, weak inversion
XO2 VBP VREF OTS VSS sg13_lv_nmos w=4u l=8u
XO3 OND OND VDD VDD sg13_lv_pmos w=0.5u l=8u  ; unit density at Iref/24
XO4 VBP OND VDD VDD sg13_lv_pmos w=0.5u l=8u

* TAIL AND CASCODE BIAS
* The VBT diode carries Iref through the rppd to VBPC, which drops the cascode gate about 0.25 V
* below the unit gates.
XNQ1 NQ1 VBP VDD VDD sg13_lv_pmos w=2u l=4u  ; four units in series, Iref/12
XNQ2 NQ2 VBP NQ1 VDD sg13_lv_pmos w=2u l=4u
XNQ3 NQ3 VBP NQ2 VDD sg13_lv_pmos w=2u l=4u
XNQ4 NG VBP NQ3 VDD sg13_lv_pmos w=2u l=4u
XNI NG NG VSS VSS sg13_lv_nmos w=0.5u l=4u  ; small, so NG starts fast
XNO VBPC NG VSS VSS sg13_lv_nmos w=5.5u l=4u ng=11  ; Iref, fingers as wide as XNI and one fewer for its larger VDS
XVT VBT VBT VDD VDD sg13_lv_pmos w=4u l=1u  ; the device vc_comp copies
XVX VBT VBPC VSS rppd w=0.5u l=17u b=23  ; 218 kohm, tracks R
XVC VDD VBPC cap_cmim w=20u l=20u  ; slows VBPC so it settles from below after the clamp releases

* STANDBY
XQP VBP ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; pull-ups, fast enough for a 10 ns EN drop
XQT VBT ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQC VBPC ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XQG NG ENIB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SENSE
* VR against the half tap while BIASOK is low, against the low tap once it is high.
XH1 VTH SENB DHALF VSS sg13_lv_nmos w=0.5u l=0.13u  ; pass gates at 0.1 to 0.2 V
XH2 VTH OKI DLOW VSS sg13_lv_nmos w=0.5u l=0.13u
XKT KTS VBP VDD VDD sg13_lv_pmos w=0.5u l=32u  ; about Iref/80
XKB KTB VBP VDD VDD sg13_lv_pmos w=2u l=1u
XKS KTS STARTB KTB VDD sg13_lv_pmos w=1u l=0.13u  ; about Iref more tail, so the trip ends the preset quickly
XK1 KND VR KTS VDD sg13_lv_pmos w=1u l=0.5u  ; small, for a fast trip
XK2 SEN VTH KTS VDD sg13_lv_pmos w=1u l=0.5u
XK3 KND KND VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XK4 SEN KND VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XKR SEN ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; reset in hold
XKU KTS ENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; no charge left to lift SEN after hold
XG1 SENB SEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; second stage, full swing into XI1
XCSA SEN VSS cap_cmim w=3.7u l=3.7u  ; 20 fF, slows the hysteretic snap so the simulator can follow it
XCSB SENB VSS cap_cmim w=3.7u l=3.7u  ; 20 fF, as on SEN
XG2 SENB VBP VDD VDD sg13_lv_pmos w=0.5u l=32u  ; about Iref/80
XGR SENB ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1 OKI SENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XI2 OKI SENB VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* START-UP
* START = ENI and not OKI. The pull-down presets VBP with about 2 uA.
XT1 START ENIB VSS VSS sg13_lv_nmos w=0.74u l=0.13u  ; NOR and inverter, kit sizes
XT2 START OKI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XT3 START OKI TM VDD sg13_lv_pmos w=1.12u l=0.13u
XT4 TM ENIB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XT5 STARTB START VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XT6 STARTB START VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XPS VBP START PDM VSS sg13_lv_nmos w=0.5u l=0.13u  ; blocks the leakage of XPD when hot
XPD PDM START VSS VSS sg13_lv_nmos w=0.5u l=30u  ; about 2 uA
XCS VBPC START VCL VSS sg13_lv_nmos w=1u l=0.13u  ; clamps VBPC one NMOS VGS above VSS
XCL VCL VCL VSS VSS sg13_lv_nmos w=1u l=1u  ; 0.3 to 0.4 V at a few uA

* BIASOK
XB1 OKN ENIB VSS VSS sg13_lv_nmos w=0.74u l=0.13u  ; NOR and two inverters, kit sizes
XB2 OKN SENB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB3 OKN SENB BM VDD sg13_lv_pmos w=1.12u l=0.13u
XB4 BM ENIB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XB5 HOLDI OKN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB6 HOLDI OKN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XB7 BIASOK HOLDI VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XB8 BIASOK HOLDI VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends vc_bias
