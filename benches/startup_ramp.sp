vitalclock startup_ramp: a supply ramp with EN high and a short EN-low pulse, in each mode
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

* SUPPLY RAMP OF 10 US WITH EN HIGH, EN LOW FOR 100 NS AT 5 US
.param mode=1
VSUP VSUP 0 pwl(0 0 10u {vdd})
VEN ENS 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 5.101u 0 5.102u {vdd})
VMODE MODES 0 {mode*vdd}
Xh VSUP VSUP ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode) v(VSUP) v(xh.xdut.xbias.ng) v(xh.xdut.vbp) v(xh.xdut.xbias.vr)
+ v(xh.xdut.biasok) v(xh.xdut.hold) v(xh.xdut.xtff.q) v(xh.xdut.eni)

.control
set wr_singlescale
set wr_vecnames

* PERFORMANCE MODE
tran 1n 17u 0 1n
wrdata startup_ramp_hi.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP) v(xh.xdut.xbias.ng) v(xh.xdut.vbp) v(xh.xdut.xbias.vr) v(xh.xdut.biasok) v(xh.xdut.hold) v(xh.xdut.xtff.q) v(xh.xdut.eni)
destroy all

* VOICE-DETECT MODE
alterparam mode = 0
reset
* 0.5 ns maximum step, because at 1 ns ngspice stopped with "timestep too small" at 13.3 us in
* this run at fast_hot
tran 1n 22.5u 0 0.5n
wrdata startup_ramp_lo.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP) v(xh.xdut.xbias.ng) v(xh.xdut.vbp) v(xh.xdut.xbias.vr) v(xh.xdut.biasok) v(xh.xdut.hold) v(xh.xdut.xtff.q) v(xh.xdut.eni)
rusage time
.endc
.end
