.subckt vc_tff VDD VSS EN MODE BIASOK OUT ENI HOLD SELA SELB RSTA RSTB MODEI MODEIB CLK

* CLOCK INPUT
* A plain inverter, long enough to cut the crowbar current while OUT falls at 0.1 V/ns. The
* phases below are made from its sharpened output, so the slow edge never reaches a latch.
XIN clock_n OUT VSS VSS sg13_lv_nmos w=0.3u l=0.8u ; long, to limit the crowbar current
XIP clock_n OUT VDD VDD sg13_lv_pmos w=0.6u l=0.8u ; twice the NMOS for a mid-supply trip

* buffered local clock, minimum logic with the PMOS twice the NMOS as in every gate below
XCN clock clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCP clock clock_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* NON-OVERLAPPING PHASES
* ph1 is high while OUT is low, ph2 while OUT is high. Minimum NOR gates, since the gap
* comes from the two inverters of each delayed copy.
XP1NA ph1 clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1NB ph1 ph2d VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1PA p1x clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP1PB ph1 ph2d p1x VDD sg13_lv_pmos w=0.6u l=0.13u
XP2NA ph2 clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2NB ph2 ph1d VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2PA p2x clock_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP2PB ph2 ph1d p2x VDD sg13_lv_pmos w=0.6u l=0.13u

* phase complements and the delayed copies that set the gap
XD1AN ph1b ph1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD1AP ph1b ph1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XD1BN ph1d ph1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD1BP ph1d ph1b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XD2AN ph2b ph2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD2AP ph2b ph2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XD2BN ph2d ph2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD2BP ph2d ph2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u

Cw_clock clock VSS 2f ; wire load
Cw_ph1 ph1 VSS 3f ; wire load
Cw_ph1b ph1b VSS 3f ; wire load
Cw_ph2 ph2 VSS 3f ; wire load
Cw_ph2b ph2b VSS 3f ; wire load

* TOGGLE MASTER
* transparent while ph1 is high, takes q. Minimum transmission gate, and a clocked feedback
* inverter with both devices at minimum width, because it never fights the gate.
XTMN q ph1 master VSS sg13_lv_nmos w=0.3u l=0.13u
XTMP q ph1b master VDD sg13_lv_pmos w=0.3u l=0.13u
XMIN master_out master VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP master_out master VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMFN1 mfn master_out VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMFN2 master ph1b mfn VSS sg13_lv_nmos w=0.3u l=0.13u
XMFP1 mfp master_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMFP2 master ph1 mfp VDD sg13_lv_pmos w=0.3u l=0.13u

* TOGGLE SLAVE
* transparent while ph2 is high. The NAND with holdb clears q at once in hold. Its devices are
* 0.6 um because qb drives the feedback, q and the select gates.
XTSN master_out ph2 slave VSS sg13_lv_nmos w=0.3u l=0.13u
XTSP master_out ph2b slave VDD sg13_lv_pmos w=0.3u l=0.13u
XQN1 qb slave qn VSS sg13_lv_nmos w=0.6u l=0.13u
XQN2 qn holdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQP1 qb slave VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XQP2 qb holdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSFN1 sfn qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSFN2 slave ph2b sfn VSS sg13_lv_nmos w=0.3u l=0.13u
XSFP1 sfp qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XSFP2 slave ph2 sfp VDD sg13_lv_pmos w=0.3u l=0.13u
XQIN q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQIP q qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u

Cw_q q VSS 3f ; wire load
Cw_qb qb VSS 3f ; wire load

* ENABLE AND HOLD
* ENI = EN or q, and the ENI and HOLD outputs are doubled to drive their wires to the other blocks
XENN1 enable_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENN2 enable_n q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENP1 enp EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XENP2 enable_n q enp VDD sg13_lv_pmos w=0.6u l=0.13u
XENIN ENI enable_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XENIP ENI enable_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* NAND3 with its stack widened to 0.6 um
XHN1 hold_request ENI hn1 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN2 hn1 BIASOK hn2 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN3 hn2 watch_ok VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XHP1 hold_request ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHP2 hold_request BIASOK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHP3 hold_request watch_ok VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHBN holdb hold_request VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHBP holdb hold_request VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHON HOLD holdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XHOP HOLD holdb VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* WATCHDOG
* OUT high for longer than about 1 us charges watch_ramp through about 2.9 Mohm into 0.5 pF
* (RC near 1.45 us) until it passes half the supply, which asserts hold. The ramp driver then
* keeps charging from the fired state, so the clamp in vc_comp pulling OUT low does not end hold
* at once. A second ramp (about 2.4 Mohm into 0.25 pF) times hold for a few hundred ns, empties
* watch_ramp and releases. Normal OUT pulses (under 100 ns) leave watch_ramp near ground, and
* nothing draws current while OUT is low. There is no Schmitt trigger here, because its snap on
* a slow ramp made ngspice stop with a too small timestep.
XWDN1 watch_drive_n clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWDN2 watch_drive_n watch_fired VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWDP1 wdp clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWDP2 watch_drive_n watch_fired wdp VDD sg13_lv_pmos w=0.6u l=0.13u
XWDIN watch_drive watch_drive_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWDIP watch_drive watch_drive_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XWR watch_drive watch_ramp VSS rhigh w=0.5u l=100u b=9 ; 2.9 Mohm, the 1 us fire time
XWC watch_ramp VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF, linear over the corners
XWE watch_ramp timer_done VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; minimum, far stronger than the 2.9 Mohm

* 0.5 um long inverters on the slow ramps to limit their crowbar current
XWSN watch_ok watch_ramp VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XWSP watch_ok watch_ramp VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XWFN watch_fired watch_ok VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWFP watch_fired watch_ok VDD VDD sg13_lv_pmos w=0.6u l=0.13u

XWTR watch_fired timer_ramp VSS rhigh w=0.5u l=80u b=9 ; 2.4 Mohm, the hold time
XWTC timer_ramp VSS cap_cmim w=12.9u l=12.9u ; 0.25 pF
XWTN timer_n timer_ramp VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XWTP timer_n timer_ramp VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XWTDN timer_done timer_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWTDP timer_done timer_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* MODE MASTER
* transparent while ph2 is high and throughout hold, so MODEI follows MODE in hold. Minimum
* devices, as in the toggle latches.
XMEN mode_enable_n ph2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEN2 mode_enable_n HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEP1 mep ph2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEP2 mode_enable_n HOLD mep VDD sg13_lv_pmos w=0.6u l=0.13u
XMEIN mode_enable mode_enable_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEIP mode_enable mode_enable_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRMN MODE mode_enable mode_master VSS sg13_lv_nmos w=0.3u l=0.13u
XRMP MODE mode_enable_n mode_master VDD sg13_lv_pmos w=0.3u l=0.13u
XRMIN mode_master_out mode_master VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRMIP mode_master_out mode_master VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRMFN1 rmfn mode_master_out VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRMFN2 mode_master mode_enable_n rmfn VSS sg13_lv_nmos w=0.3u l=0.13u
XRMFP1 rmfp mode_master_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRMFP2 mode_master mode_enable rmfp VDD sg13_lv_pmos w=0.3u l=0.13u

* MODE SLAVE
* transparent while ph1 is high, so MODEI moves on OUT's fall
XRSN mode_master_out ph1 mode_slave VSS sg13_lv_nmos w=0.3u l=0.13u
XRSP mode_master_out ph1b mode_slave VDD sg13_lv_pmos w=0.3u l=0.13u
XRSIN mode_slave_out mode_slave VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRSIP mode_slave_out mode_slave VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRSFN1 rsfn mode_slave_out VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRSFN2 mode_slave ph1b rsfn VSS sg13_lv_nmos w=0.3u l=0.13u
XRSFP1 rsfp mode_slave_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XRSFP2 mode_slave ph1 rsfp VDD sg13_lv_pmos w=0.3u l=0.13u

* MODE DRIVERS
* 1 um and 2 um for the twelve cascode switches in vc_timing and the switch gates in vc_comp
XMBN MODEIB mode_slave_out VSS VSS sg13_lv_nmos w=1u l=0.13u
XMBP MODEIB mode_slave_out VDD VDD sg13_lv_pmos w=2u l=0.13u
XMIN2 MODEI mode_slave VSS VSS sg13_lv_nmos w=1u l=0.13u
XMIP2 MODEI mode_slave VDD VDD sg13_lv_pmos w=2u l=0.13u

* STEERING AND RESET DRIVERS
* Each reset is the inverse of its select, so a ramp is released only after its pair has the
* tail. The NOR PMOS are 1 um for a sub-ns edge into about 20 fF of switch gates.
XSAN1 SELA qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSAN2 SELA HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSAP1 sap qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XSAP2 SELA HOLD sap VDD sg13_lv_pmos w=1u l=0.13u
XSBN1 SELB q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSBN2 SELB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSBP1 sbp q VDD VDD sg13_lv_pmos w=1u l=0.13u
XSBP2 SELB HOLD sbp VDD sg13_lv_pmos w=1u l=0.13u
XRAN RSTA SELA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; reset inverters, a little over minimum
XRAP RSTA SELA VDD VDD sg13_lv_pmos w=1u l=0.13u
XRBN RSTB SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRBP RSTB SELB VDD VDD sg13_lv_pmos w=1u l=0.13u

* CLOCK OUTPUT
* two stages into a clock buffer input and 50 fF, the second sized for a 0.1 ns edge
XCON1 clk_out_n q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCOP1 clk_out_n q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCON2 CLK clk_out_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XCOP2 CLK clk_out_n VDD VDD sg13_lv_pmos w=2u l=0.13u

.ends
