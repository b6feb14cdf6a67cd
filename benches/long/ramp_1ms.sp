vitalclock ramp_1ms: supply ramp of 1 ms with EN high in performance mode
.include cells/vc_top.spice
.include benches/harness.spice

VSUP VSUP 0 pwl(0 0 1m {vdd})
VEN ENS 0 {vdd}
VMODE MODES 0 {vdd}
Xh VSUP VSUP ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode) v(VSUP)
.tran 1n 1.025m 0 1n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp_1ms.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP)
.endc
.end
