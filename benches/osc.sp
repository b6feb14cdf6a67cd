vitalclock osc: steady oscillation in both modes, duty cycle, supply current and standby
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

* Standby until 0.45 us, performance mode until 5.1 us, voice-detect mode to the end. Each mode
* gets 3 us to settle and then four of its periods at slow_cold, where they are longest, so
* that three whole periods fall inside the window at any phase.
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.45u 0 0.451u {vdd})
VMODE MODES 0 pwl(0 {vdd} 5.1u {vdd} 5.101u 0)
Xh VSUP VDDX ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode) i(VSUP) v(xh.xdut.vrefc) v(xh.xdut.vref) v(xh.xdut.rampa) v(xh.xdut.rampb)
.tran 1n 14.5u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata osc.dat v(CLK) v(xh.en) v(xh.mode) i(VSUP) v(xh.xdut.vrefc) v(xh.xdut.vref) v(xh.xdut.rampa) v(xh.xdut.rampb)
.endc
.end
