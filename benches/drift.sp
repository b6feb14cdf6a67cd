vitalclock drift: frequency at 1.2 V 27 C and at the four supply and temperature extremes
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

* Each run: performance mode from 0.2 us, voice-detect mode from 4.9 us. Each mode settles for
* 3 us, then four performance periods or three voice-detect periods follow at the slowest point
* of slow_cold, whose periods are up to 2 % longer than the corner's own. The control block sets
* supply and temperature itself, so the corner's own values are not used here.
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.2u 0 0.201u {vdd})
VMODE MODES 0 pwl(0 {vdd} 4.9u {vdd} 4.901u 0)
Xh VSUP VDDX ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode)

.control
set wr_singlescale
set wr_vecnames

* 0.5 ns maximum step, because at 1 ns ngspice stopped at 11.96 us in voice-detect mode at fast_hot
alterparam vdd = 1.2
reset
option temp = 27
tran 1n 12.8u 0 0.5n
wrdata drift_1v20_27c.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

alterparam vdd = 1.1
reset
option temp = -20
tran 1n 12.8u 0 1n
wrdata drift_1v10_-20c.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

alterparam vdd = 1.1
reset
option temp = 85
tran 1n 12.8u 0 1n
wrdata drift_1v10_85c.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

* 0.5 ns maximum step, because at 1 ns ngspice stopped at the first comparator trip at slow_cold
alterparam vdd = 1.3
reset
option temp = -20
tran 1n 12.8u 0 0.5n
wrdata drift_1v30_-20c.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

alterparam vdd = 1.3
reset
option temp = 85
tran 1n 12.8u 0 1n
wrdata drift_1v30_85c.dat v(CLK) v(xh.en) v(xh.mode)
.endc
.end
