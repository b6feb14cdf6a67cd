vitalclock disable: EN taken low in each mode, CLK must stop low without a short pulse
.include cells/vc_top.spice
.include benches/harness.spice

.param mode0=1 toff=5.11u
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.2u 0 0.201u {vdd} {toff} {vdd} {toff+1n} 0)
VMODE MODES 0 {mode0*vdd}
Xh VSUP VDDX ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode)

.control
set wr_singlescale
set wr_vecnames

* PERFORMANCE MODE
tran 1n 6.6u 0 1n
wrdata disable_hi.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

* VOICE-DETECT MODE
alterparam mode0 = 0
alterparam toff = 7.4u
reset
tran 1n 9.5u 0 1n
wrdata disable_lo.dat v(CLK) v(xh.en) v(xh.mode)
.endc
.end
