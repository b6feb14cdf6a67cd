vitalclock stall: recovery from a forced stuck state, with EN held high and with EN taken low
.include cells/vc_top.spice
.include benches/harness.spice

* The stuck state: Q = 1, ramp A above VREFC and OUT high. Without the watchdog it holds for
* ever, and Q = 1 keeps the bias on whatever EN does.
.ic v(xh.xdut.xtff.master)=0 v(xh.xdut.xtff.master_out)={vdd} v(xh.xdut.xtff.slave)={vdd}
+ v(xh.xdut.xtff.qb)=0 v(xh.xdut.xtff.q)={vdd} v(xh.xdut.out)={vdd}
+ v(xh.xdut.rampa)=0.8 v(xh.xdut.rampb)=0
+ v(xh.xdut.xtff.watch_ramp)=0 v(xh.xdut.xtff.timer_ramp)=0

.param toff=100u
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 {vdd} {toff} {vdd} {toff+1n} 0)
VMODE MODES 0 {vdd}
Xh VSUP VDDX ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode) i(VSUP)

.control
set wr_singlescale
set wr_vecnames

* EN HIGH THROUGHOUT
tran 1n 6u 0 1n
wrdata stall_on.dat v(CLK) v(xh.en) v(xh.mode) i(VSUP)
destroy all

* EN LOW AFTER 100 NS
alterparam toff = 0.1u
reset
tran 1n 6u 0 1n
wrdata stall_off.dat v(CLK) v(xh.en) v(xh.mode) i(VSUP)
.endc
.end
