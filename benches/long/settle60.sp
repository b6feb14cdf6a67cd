vitalclock settle60: EN steps in both modes, run to 60 us after EN
.include cells/vc_top.spice
.include benches/harness.spice

.param mode=1
VSUP VSUP 0 {vdd}
VEN ENS 0 pwl(0 0 0.5u 0 0.501u {vdd})
VMODE MODES 0 {mode*vdd}
Xh VSUP VSUP ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode)

.control
set wr_singlescale
set wr_vecnames

* EN STEP, PERFORMANCE MODE
* Four periods after 60 us at slow_cold
tran 1n 62.2u 0 1n
wrdata settle60_hi.dat v(CLK) v(xh.en) v(xh.mode)
rusage time

* The 0.5 ns step at 1.3 V follows startup, which stopped at 1 ns in voice-detect mode there.
let vfinal = v(xh.en)[length(v(xh.en)) - 1]
set tmax = 1n
if vfinal > 1.25
  set tmax = 0.5n
end
destroy all

* EN STEP, VOICE-DETECT MODE
alterparam mode = 0
reset
tran 1n 66.9u 0 $tmax
wrdata settle60_lo.dat v(CLK) v(xh.en) v(xh.mode)
rusage time
.endc
.end
