vitalclock osc_mc: performance-mode frequency of one mismatch sample
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 50n 0 51n {vdd})
VMODE MODES 0 {vdd}
Xh VSUP VDDX ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode)
* Three whole periods from 3 us after EN need four of them at tt with mismatch, 1.4 us.
.tran 1n 4.5u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata osc_mc.dat v(CLK) v(xh.en) v(xh.mode)
.endc
.end
