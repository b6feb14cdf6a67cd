.subckt vc_comp VDD VSS HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT

* STEERING LOGIC
* Pair B keeps its tail in hold, so the first ramp after hold starts on a settled pair and
* the first stage cannot lift OUT while its load carries no current.
XIA1 SELAB SELA VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter, drives two gates
XIA2 SELAB SELA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA1 NA SELA NAI VSS sg13_lv_nmos w=0.6u l=0.13u  ; series pair doubled
XNA2 NAI MODEI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNA3 NA SELA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA4 NA MODEI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIB1 SELBB SELB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; NOR of SELB and HOLD
XIB2 SELBB SELB NORI VDD sg13_lv_pmos w=1.2u l=0.13u  ; series pair doubled
XIB3 SELBB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIB4 NORI HOLD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XIB5 BEN SELBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter
XIB6 BEN SELBB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNB1 NB BEN NBI VSS sg13_lv_nmos w=0.6u l=0.13u  ; series pair doubled
XNB2 NBI MODEI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNB3 NB BEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNB4 NB MODEI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIH1 HOLDB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum inverter
XIH2 HOLDB HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* PAIR A TAIL
* The switches sit at the tail sources. Switched at the drains, the off tail drains rose to VDD
* and dumped their charge into the pair on every hand-over, which kicked the new ramp.
XSA0 TA0 SELAB VDD VDD sg13_lv_pmos w=4u l=0.13u  ; about 0.5 mV drop at 1 x Iref
XSA1 TA1 NA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; about 1 mV drop at 3 x Iref
XDA0 TA0 SELAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; sinks the off switch leakage away from the idle pair
XDA1 TA1 NA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTA0 SA VBT TA0 VDD sg13_lv_pmos w=4u l=1u  ; VBT device, 1 x Iref
XTA1 SA VBT TA1 VDD sg13_lv_pmos w=4u l=1u  ; VBT devices, 3 x Iref more in performance mode
XTA2 SA VBT TA1 VDD sg13_lv_pmos w=4u l=1u
XTA3 SA VBT TA1 VDD sg13_lv_pmos w=4u l=1u

* PAIR B TAIL
XSB0 TB0 SELBB VDD VDD sg13_lv_pmos w=4u l=0.13u  ; about 0.5 mV drop at 1 x Iref
XSB1 TB1 NB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; about 1 mV drop at 3 x Iref
XDB0 TB0 SELBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; sinks the off switch leakage away from the idle pair
XDB1 TB1 NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTB0 SB VBT TB0 VDD sg13_lv_pmos w=4u l=1u  ; VBT device, 1 x Iref
XTB1 SB VBT TB1 VDD sg13_lv_pmos w=4u l=1u  ; VBT devices, 3 x Iref more in performance mode
XTB2 SB VBT TB1 VDD sg13_lv_pmos w=4u l=1u
XTB3 SB VBT TB1 VDD sg13_lv_pmos w=4u l=1u

* INPUT PAIRS
* Short channels keep the channel charge small. It goes as I*L^2 and lands on the ramp when a
* pair takes over the tail just as its ramp is released. Each device is two halves on opposite
* corners of a common-centroid quad.
XPA1A Y RAMPA SA SA sg13_lv_pmos w=8u l=0.35u ng=2  ; weak inversion, 0.93 mV sigma per 16 um device
XPA1B Y RAMPA SA SA sg13_lv_pmos w=8u l=0.35u ng=2
XPA2A X VREFC SA SA sg13_lv_pmos w=8u l=0.35u ng=2
XPA2B X VREFC SA SA sg13_lv_pmos w=8u l=0.35u ng=2
XPB1A Y RAMPB SB SB sg13_lv_pmos w=8u l=0.35u ng=2
XPB1B Y RAMPB SB SB sg13_lv_pmos w=8u l=0.35u ng=2
XPB2A X VREFC SB SB sg13_lv_pmos w=8u l=0.35u ng=2
XPB2B X VREFC SB SB sg13_lv_pmos w=8u l=0.35u ng=2

* SHARED LOAD
* Halves interdigitated as L1 L2 L2 L1.
XL1A Y Y VSS VSS sg13_lv_nmos w=2u l=4u  ; 1 mV sigma per 4 um device, area limited by the mirror pole
XL1B Y Y VSS VSS sg13_lv_nmos w=2u l=4u
XL2A X Y VSS VSS sg13_lv_nmos w=2u l=4u
XL2B X Y VSS VSS sg13_lv_nmos w=2u l=4u

* SECOND STAGE
XG1 Z X VSS VSS sg13_lv_nmos w=4u l=0.5u  ; weak inversion at 4 x Iref, small load on X
XK0 Z VBT VDD VDD sg13_lv_pmos w=4u l=1u  ; VBT device, 1 x Iref
XK1 KZ VBT VDD VDD sg13_lv_pmos w=4u l=1u  ; VBT devices, 3 x Iref more in performance mode
XK2 KZ VBT VDD VDD sg13_lv_pmos w=4u l=1u
XK3 KZ VBT VDD VDD sg13_lv_pmos w=4u l=1u
XKS Z MODEIB KZ VDD sg13_lv_pmos w=2u l=0.13u  ; low drop at 3 x Iref

* FIRST STAGE CLAMP
* XCL holds X a little below the trip level of XG1 while the other side of the pair carries the
* tail, so X starts near its trip point at the crossing. The stack XCR1 and XCR2 copies XCL and
* XG1 at a fraction of their current. The bias ratio sets a static early trip, about -11 mV at
* tt in performance mode, which cancels most of the dynamic lag.
XCB0 CB0 VBT VDD VDD sg13_lv_pmos w=1.2u l=1u  ; clamp bias, about 0.3 x Iref
XCB1 CB1 VBT VDD VDD sg13_lv_pmos w=1u l=1u  ; clamp bias, about 1.3 x Iref more in performance mode
XCB2 CB1 VBT VDD VDD sg13_lv_pmos w=1u l=1u
XCB3 CB1 VBT VDD VDD sg13_lv_pmos w=1u l=1u
XCB4 CB1 VBT VDD VDD sg13_lv_pmos w=1u l=1u
XCB5 CB1 VBT VDD VDD sg13_lv_pmos w=1u l=1u
XCS0 CG HOLD CB0 VDD sg13_lv_pmos w=1u l=0.13u  ; off in hold
XCS1 CG NC CB1 VDD sg13_lv_pmos w=1u l=0.13u  ; on in performance mode out of hold
XCR1 CG CG CH VSS sg13_lv_nmos w=4u l=0.5u  ; copy of XCL
XCR2 CH CH VSS VSS sg13_lv_nmos w=8u l=0.5u  ; twice XG1
XCL VDD CG X VSS sg13_lv_nmos w=4u l=0.5u  ; carries up to the whole tail
XNC1 NC MODEI VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; NAND of MODEI and HOLDB
XNC2 NC HOLDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNC3 NC MODEI NCI VSS sg13_lv_nmos w=0.6u l=0.13u
XNC4 NCI HOLDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT AND HOLD CLAMPS
XHX X HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum, holds X low in hold
XHZ Z HOLDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum, holds Z high in hold
XO1 OUT Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; drives one flip-flop clock input
XO2 OUT Z VDD VDD sg13_lv_pmos w=1u l=0.13u
XHO OUT HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; minimum, holds OUT low in hold
.ends vc_comp
