vitalclock modechg: mode changes both ways at several phases, then settling in each direction
.include cells/vc_top.spice
.include cells/vc_ctrl.spice
.include benches/harness.spice

* Five changes at unrelated phases of the oscillation end in voice-detect mode, which is then
* followed long enough for the settling row and for READY's count of 20 cycles at slow_cold. A
* sixth change returns to performance mode, drops READY and is followed for the settling row.
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.2u 0 0.201u {vdd})
VMODE MODES 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 5.31u 0 5.311u {vdd} 6.73u {vdd} 6.731u 0
+ 8.12u 0 8.121u {vdd} 9.5u {vdd} 9.501u 0 45u 0 45.001u {vdd})
Xh VSUP VDDX ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode) v(READY) v(xh.xdut.modei)
.tran 1n 67u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata modechg.dat v(CLK) v(xh.en) v(xh.mode) v(READY) v(xh.xdut.modei)
.endc
.end
