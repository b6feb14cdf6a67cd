vitalclock ramp_1ms: supply ramp of 1 ms with EN high in performance mode
.include cells/vc_top.spice
.include cells/vc_ctrl_pins.spice
.include benches/harness.spice

VSUP VSUP 0 pwl(0 0 1m {vdd})
VEN ENS 0 {vdd}
VMODE MODES 0 {vdd}
Xh VSUP VSUP ENS MODES CLK READY vc_harness

.save v(CLK) v(xh.en) v(xh.mode) v(VSUP)

.control
set wr_singlescale
set wr_vecnames

* The run stops every 100 us to print its CPU time and write what it has, so that a run ended
* before 1.025 ms still gives its rate and the waveform up to its last stop.
let tcheck = 0
set started = 0
repeat 10
  let tcheck = tcheck + 100u
  delete all
  stop when time > $&tcheck
  if $started eq 0
    tran 1n 1.025m 0 1n
    set started = 1
  else
    resume
  end
  echo "ramp_1ms reached $&tcheck s"
  rusage time
  wrdata ramp_1ms_partial.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP)
end
delete all
resume
wrdata ramp_1ms.dat v(CLK) v(xh.en) v(xh.mode) v(VSUP)
rusage time
.endc
.end
