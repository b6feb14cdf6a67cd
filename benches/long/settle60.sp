vitalclock settle60: EN steps in both modes, run to 60 us after EN
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

.param mode=1
VSUP VSUP 0 {vdd}
VEN ENS 0 pwl(0 0 0.5u 0 0.501u {vdd})
VMODE MODES 0 {mode*vdd}
Xh VSUP VSUP ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode)

* At fast_hot, the one corner at 1.3 V, both runs take a 0.5 ns maximum step. At 1 ns the
* performance-mode run stopped with "timestep too small" at 47.5 us there.
.csparam tmax = {vdd > 1.25 ? 0.5e-9 : 1e-9}

.control
set wr_singlescale
set wr_vecnames

* EN STEP, PERFORMANCE MODE
* Four periods after 60 us at slow_cold
tran 1n 62.2u 0 $&tmax
wrdata settle60_hi.dat v(CLK) v(xh.en) v(xh.mode)
rusage time
destroy all

* EN STEP, VOICE-DETECT MODE
alterparam mode = 0
reset
tran 1n 66.9u 0 $&tmax
wrdata settle60_lo.dat v(CLK) v(xh.en) v(xh.mode)
rusage time
.endc
.end
