vitalclock disable: EN taken low in each mode, CLK must stop low without a short pulse
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

.param mode0=1 toff=5.11u
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.2u 0 0.201u {vdd} {toff} {vdd} {toff+1n} 0)
VMODE MODES 0 {mode0*vdd}
Xh VSUP VDDX ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode)

.control
set wr_singlescale
set wr_vecnames

* PERFORMANCE MODE
tran 1n 6.6u 0 1n
wrdata disable_hi.dat v(CLK) v(xh.en) v(xh.mode)

* At fast_hot, the one corner at 1.3 V, the voice-detect run takes a 0.5 ns maximum step,
* because at 1 ns ngspice stopped there with "timestep too small" at 5.91 us.
let vfinal = vecmax(v(xh.en))
set tmax = 1n
if vfinal > 1.25
  set tmax = 0.5n
end
destroy all

* VOICE-DETECT MODE
alterparam mode0 = 0
alterparam toff = 7.4u
reset
tran 1n 9.5u 0 $tmax
wrdata disable_lo.dat v(CLK) v(xh.en) v(xh.mode)
.endc
.end
