vitalclock modechg: mode changes both ways at several phases, then settling in each direction
.include cells/vc_top.spice
.include benches/harness.spice

* Five changes at unrelated phases of the oscillation end in voice-detect mode, which is then
* followed long enough for the settling row. A sixth change returns to performance mode and is
* followed as long again.
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.2u 0 0.201u {vdd})
VMODE MODES 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 5.31u 0 5.311u {vdd} 6.73u {vdd} 6.731u 0
+ 8.12u 0 8.121u {vdd} 9.5u {vdd} 9.501u 0 37u 0 37.001u {vdd})
Xh VSUP VDDX ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode)
* At fast_hot, the one corner at 1.3 V, the maximum step is 0.5 ns and gmin is 100 pS, because
* at 1 ns ngspice stopped with "timestep too small" at 35.0 us there, and at 0.5 ns alone at
* 43.07 us. The raised gmin adds at most 130 pA across a junction, against a standby current of
* about 400 nA at that corner. The other corners keep 1 ns and the default gmin of 1 pS.
.param tmax = {vdd > 1.25 ? 0.5e-9 : 1e-9}
.options gmin={vdd > 1.25 ? 1e-10 : 1e-12}
.tran 1n 59u 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata modechg.dat v(CLK) v(xh.en) v(xh.mode)
.endc
.end
