vitalclock startup: EN steps in both modes
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

* One PWL each for supply and EN, shaped per run by the parameters below.
.param tramp=1n supply0=1 en0=0 ten=0.5u tlow=100u twidth=100n mode=1
VSUP VSUP 0 pwl(0 {supply0*vdd} {tramp} {vdd})
VEN ENS 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+1n} {vdd} {tlow} {vdd} {tlow+1n} 0 {tlow+twidth} 0 {tlow+twidth+1n} {vdd})
VMODE MODES 0 {mode*vdd}
Xh VSUP VSUP ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode) v(VSUP)

.control
set wr_singlescale
set wr_vecnames

* EN STEP, PERFORMANCE MODE
tran 1n 23.5u 0 1n
wrdata startup_hi.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP)

* At fast_hot, the one corner at 1.3 V, the voice-detect run takes a 0.5 ns maximum step,
* because at 1 ns ngspice stopped there with "timestep too small" at 9.36 us.
let vfinal = v(VSUP)[length(v(VSUP)) - 1]
set tmax = 1n
if vfinal > 1.25
  set tmax = 0.5n
end
destroy all

* EN STEP, VOICE-DETECT MODE
alterparam mode = 0
reset
tran 1n 26.8u 0 $tmax
wrdata startup_lo.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP)
.endc
.end
