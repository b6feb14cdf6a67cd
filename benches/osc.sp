vitalclock osc: steady oscillation in both modes, duty cycle, supply current and standby
.include cells/vc_top.spice
.include benches/harness.spice

* Standby until 1 us, performance mode until 8 us, voice-detect mode to the end.
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 1u 0 1.001u {vdd})
VMODE MODES 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
Xh VSUP VDDX ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode) i(VSUP) v(xh.xdut.vrefc) v(xh.xdut.vref) v(xh.xdut.rampa) v(xh.xdut.rampb)
.tran 1n 19u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata osc.dat v(CLK) v(xh.en) v(xh.mode) i(VSUP) v(xh.xdut.vrefc) v(xh.xdut.vref) v(xh.xdut.rampa) v(xh.xdut.rampb)
.endc
.end
