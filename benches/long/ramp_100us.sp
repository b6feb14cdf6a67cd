vitalclock ramp_100us: supply ramp of 100 us with EN high in performance mode
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

VSUP VSUP 0 pwl(0 0 100u {vdd})
VEN ENS 0 {vdd}
VMODE MODES 0 {vdd}
Xh VSUP VSUP ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode) v(VSUP)
.tran 1n 125u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp_100us.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP)
.endc
.end
