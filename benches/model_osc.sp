vitalclock model whole-circuit bench: steady oscillation in each mode
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

* Each mode gets a run of its own from EN at 10 ns, timed as model_ramp.sp. The frequency is
* taken over the whole periods from 3 us after EN to the end.
.param mhi=1
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 10n 0 11n {vdd})
VMODE MODES 0 {vdd*mhi}
Xh VSUP VDDX ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.xdut.out) v(xh.xdut.rsta) v(xh.xdut.rstb) v(xh.xdut.vrefc)

.control
set wr_singlescale
set wr_vecnames
foreach m 1 0
  if $m eq 1
    alterparam mhi=1
    let tstop = 4.5e-6
    set name = hi
  else
    alterparam mhi=0
    let tstop = 7.8e-6
    set name = lo
  end
  reset
  tran 1n $&tstop 0 1n
  wrdata model_osc_{$name}.dat v(CLK) v(xh.en) v(xh.xdut.out) v(xh.xdut.rsta) v(xh.xdut.rstb) v(xh.xdut.vrefc)
end
.endc
.end
