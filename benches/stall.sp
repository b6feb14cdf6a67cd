vitalclock stall: recovery from a forced stuck state, with EN held high and with EN taken low
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

* The stuck state: Q = 1, ramp A above VREFC and OUT high. Without the watchdog it holds for
* ever, and Q = 1 keeps the bias on whatever EN does. The operating point is the standby one
* (EN low), since Newton's operating point with the bias on and its start-up latch is not
* reliable. From 0.1 us ideal switches hold the flip-flop, the ramps, OUT and the watchdog's two
* timers in that state while EN rises and the bias starts. They open at trel, and every figure
* counts from there.
.param trel=2.5u toff=100u
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.1u 0 0.101u {vdd} {toff} {vdd} {toff+1n} 0)
VMODE MODES 0 {vdd}
Xh VSUP VDDX ENS MODES CLK READY vc_harness

* FORCING
VFRC FRC 0 pwl(0 0 0.1u 0 0.11u 1 {trel} 1 {trel+10n} 0)
VHI FHI 0 {vdd}
VRA FRA 0 0.8
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12
S1 xh.xdut.xtff.master 0 FRC 0 swforce
S2 xh.xdut.xtff.master_out FHI FRC 0 swforce
S3 xh.xdut.xtff.slave FHI FRC 0 swforce
S4 xh.xdut.xtff.qb 0 FRC 0 swforce
S5 xh.xdut.xtff.q FHI FRC 0 swforce
S6 xh.xdut.out FHI FRC 0 swforce
S7 xh.xdut.rampa FRA FRC 0 swforce
S8 xh.xdut.rampb 0 FRC 0 swforce
S9 xh.xdut.xtff.watch_ramp 0 FRC 0 swforce
S10 xh.xdut.xtff.timer_ramp 0 FRC 0 swforce

.save v(CLK) v(xh.en) v(xh.mode) v(FRC) i(VSUP)

.control
set wr_singlescale
set wr_vecnames

* EN HIGH THROUGHOUT
tran 1n 8u 0 1n
wrdata stall_on.dat v(CLK) v(xh.en) v(xh.mode) v(FRC) i(VSUP)
destroy all

* EN LOW 100 NS AFTER THE RELEASE
alterparam toff = 2.6u
reset
tran 1n 8u 0 1n
wrdata stall_off.dat v(CLK) v(xh.en) v(xh.mode) v(FRC) i(VSUP)
.endc
.end
