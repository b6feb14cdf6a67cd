.subckt vc_tff VDD VSS EN MODE BIASOK OUT ENI HOLD SELA SELB RSTA RSTB MODEI MODEIB CLK

* CLOCK INPUT
* The pull-up is weak, so that clock_n rises over 1.5 ns or more on OUT's slow fall. With one four
* times as strong, clock_n and the phases could switch within a single 1 ns time step at fast_hot,
* and ngspice then stopped with "timestep too small".
XIN clock_n OUT VSS VSS sg13_lv_nmos w=0.3u l=0.8u ; long, to limit the crowbar current on OUT's slow fall
XIP clock_n OUT VDD VDD sg13_lv_pmos w=0.3u l=1.6u ; weak, for a defined slope on clock_n
XCN clock clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCP clock clock_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* NON-OVERLAPPING PHASES
* ph1 is high while OUT is low, ph2 while OUT is high. Each NOR waits for the other phase to
* fall, and each transparent latch below needs more than four gate delays to race through,
* so the gap of one NOR delay is enough.
XP1NA ph1 clock VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1NB ph1 ph2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1PA p1x clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP1PB ph1 ph2 p1x VDD sg13_lv_pmos w=0.6u l=0.13u
XP2NA ph2 clock_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2NB ph2 ph1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2PA p2x clock_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XP2PB ph2 ph1 p2x VDD sg13_lv_pmos w=0.6u l=0.13u
XB1N ph1b ph1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1P ph1b ph1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2N ph2b ph2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB2P ph2b ph2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

Cw_clock clock VSS 2f ; wire load
Cw_ph1 ph1 VSS 3f ; wire load
Cw_ph1b ph1b VSS 3f ; wire load
Cw_ph2 ph2 VSS 3f ; wire load
Cw_ph2b ph2b VSS 3f ; wire load

* TOGGLE MASTER
* Transparent on ph1. The keepers here and in the other latches are 4 um long inverters that
* every transmission gate overwrites, down to slow_cold.
XTMN q ph1 master VSS sg13_lv_nmos w=0.3u l=0.13u
XTMP q ph1b master VDD sg13_lv_pmos w=0.3u l=0.13u
XMIN master_out master VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP master_out master VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMKN master master_out VSS VSS sg13_lv_nmos w=0.3u l=4u ; keeper
XMKP master master_out VDD VDD sg13_lv_pmos w=0.3u l=4u

* TOGGLE SLAVE
* Transparent on ph2. The NAND with holdb clears q at once in hold.
XTSN master_out ph2 slave VSS sg13_lv_nmos w=0.3u l=0.13u
XTSP master_out ph2b slave VDD sg13_lv_pmos w=0.3u l=0.13u
XQN1 qb slave qn VSS sg13_lv_nmos w=0.6u l=0.13u
XQN2 qn holdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQP1 qb slave VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XQP2 qb holdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSKN slave qb VSS VSS sg13_lv_nmos w=0.3u l=4u ; keeper
XSKP slave qb VDD VDD sg13_lv_pmos w=0.3u l=4u
XQIN q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XQIP q qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u

Cw_q q VSS 3f ; wire load
Cw_qb qb VSS 3f ; wire load

* STEERING AND RESET DRIVERS
* SELA needs no hold gate, because hold forces qb high. Each reset is the inverse of its
* select, so a ramp is released only after its pair has the tail.
XSAN SELA qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSAP SELA qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XSBN1 SELB q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSBN2 SELB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSBP1 sbp q VDD VDD sg13_lv_pmos w=1u l=0.13u
XSBP2 SELB HOLD sbp VDD sg13_lv_pmos w=1u l=0.13u
XRAN RSTA SELA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRAP RSTA SELA VDD VDD sg13_lv_pmos w=1u l=0.13u
XRBN RSTB SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRBP RSTB SELB VDD VDD sg13_lv_pmos w=1u l=0.13u

* CLOCK OUTPUT
* RSTA is the inverse of q, so it doubles as the first stage
XCON CLK RSTA VSS VSS sg13_lv_nmos w=1u l=0.13u
XCOP CLK RSTA VDD VDD sg13_lv_pmos w=2u l=0.13u

* ENABLE AND HOLD
XENN1 enable_n EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENN2 enable_n q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XENP1 enp EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XENP2 enable_n q enp VDD sg13_lv_pmos w=0.6u l=0.13u
XENIN ENI enable_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XENIP ENI enable_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XHN1 HOLD ENI hn1 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN2 hn1 BIASOK hn2 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN3 hn2 watch_ok VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XHP1 HOLD ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHP2 HOLD BIASOK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHP3 HOLD watch_ok VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XHBN holdb HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHBP holdb HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* WATCHDOG
* OUT high for about 1 us charges watch_ramp through 2.9 Mohm into 0.5 pF until watch_ok falls
* and asserts hold. The NAND then keeps charging, so the clamp in vc_comp pulling OUT low does
* not end hold at once. HOLD charges timer_ramp, whose slow rise turns on XWE, empties
* watch_ramp and releases hold after a few hundred ns. XWE also keeps watch_ramp empty in
* standby and for a few hundred ns after any hold. Normal OUT pulses (under 100 ns) leave
* watch_ramp near ground. There is no Schmitt trigger, because its snap on a slow ramp made
* ngspice stop with a too small timestep.
XWDN1 watch_drive clock_n wdn VSS sg13_lv_nmos w=0.3u l=0.13u
XWDN2 wdn watch_ok VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWDP1 watch_drive clock_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWDP2 watch_drive watch_ok VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XWR watch_drive watch_ramp VSS rhigh w=0.5u l=100u b=9 ; 2.9 Mohm, the 1 us fire time
XWC watch_ramp VSS cap_cmim w=18.3u l=18.3u ; 0.5 pF, linear over the corners
XWSN watch_ok watch_ramp VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; 0.5 um long against the crowbar current on the slow ramp
XWSP watch_ok watch_ramp VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XWTR HOLD timer_ramp VSS rhigh w=0.5u l=80u b=9 ; 2.4 Mohm, the hold time
XWTC timer_ramp VSS cap_cmim w=12.9u l=12.9u ; 0.25 pF
XWE watch_ramp timer_ramp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; far stronger than the 2.9 Mohm once timer_ramp passes VT

* MODE MASTER
* Transparent on ph2, and through the second gate throughout hold, so MODEI follows MODE in hold
XRMN MODE ph2 mode_master VSS sg13_lv_nmos w=0.3u l=0.13u
XRMP MODE ph2b mode_master VDD sg13_lv_pmos w=0.3u l=0.13u
XRHN MODE HOLD mode_master VSS sg13_lv_nmos w=0.3u l=0.13u
XRHP MODE holdb mode_master VDD sg13_lv_pmos w=0.3u l=0.13u
XRMIN mode_master_out mode_master VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRMIP mode_master_out mode_master VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRMKN mode_master mode_master_out VSS VSS sg13_lv_nmos w=0.3u l=4u ; keeper
XRMKP mode_master mode_master_out VDD VDD sg13_lv_pmos w=0.3u l=4u

* MODE SLAVE AND DRIVERS
* Transparent on ph1, so MODEI moves on OUT's fall. The drivers are 1 um and 2 um for the
* twelve cascode switches in vc_timing and the switch gates in vc_comp.
XRSN mode_master_out ph1 mode_slave VSS sg13_lv_nmos w=0.3u l=0.13u
XRSP mode_master_out ph1b mode_slave VDD sg13_lv_pmos w=0.3u l=0.13u
XMDN MODEI mode_slave VSS VSS sg13_lv_nmos w=1u l=0.13u
XMDP MODEI mode_slave VDD VDD sg13_lv_pmos w=2u l=0.13u
XRSKN mode_slave MODEI VSS VSS sg13_lv_nmos w=0.3u l=4u ; keeper
XRSKP mode_slave MODEI VDD VDD sg13_lv_pmos w=0.3u l=4u
XMBN MODEIB MODEI VSS VSS sg13_lv_nmos w=1u l=0.13u
XMBP MODEIB MODEI VDD VDD sg13_lv_pmos w=2u l=0.13u

.ends
