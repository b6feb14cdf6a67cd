vitalclock modechg: mode changes both ways at several phases, then settling, and disables
.include cells/vc_top.spice
.include benches/harness.spice

* Each run changes the mode five times at unrelated phases of the oscillation, and the last
* change is followed long enough for the settling row. The change times are parameters.
.param mode0=1 t1=4u t2=5.31u t3=6.73u t4=8.12u t5=9.5u toff=100u
VSUP VSUP 0 {vdd}
VDDX VDDX 0 {vdd}
VEN ENS 0 pwl(0 0 0.2u 0 0.201u {vdd} {toff} {vdd} {toff+1n} 0)
VMODE MODES 0 pwl(0 {mode0*vdd} {t1} {mode0*vdd} {t1+1n} {(1-mode0)*vdd}
+ {t2} {(1-mode0)*vdd} {t2+1n} {mode0*vdd} {t3} {mode0*vdd} {t3+1n} {(1-mode0)*vdd}
+ {t4} {(1-mode0)*vdd} {t4+1n} {mode0*vdd} {t5} {mode0*vdd} {t5+1n} {(1-mode0)*vdd})
Xh VSUP VDDX ENS MODES CLK vc_harness

.save v(CLK) v(xh.en) v(xh.mode)

.control
set wr_singlescale
set wr_vecnames

* ENDS IN VOICE-DETECT MODE
tran 1n 36u 0 1n
wrdata modechg_down.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

* ENDS IN PERFORMANCE MODE
alterparam mode0 = 0
alterparam t1 = 5u
alterparam t2 = 6.37u
alterparam t3 = 7.78u
alterparam t4 = 9.21u
alterparam t5 = 10.6u
reset
tran 1n 32.6u 0 1n
wrdata modechg_up.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

* DISABLE IN PERFORMANCE MODE
alterparam mode0 = 1
alterparam t1 = 100u
alterparam t2 = 101u
alterparam t3 = 102u
alterparam t4 = 103u
alterparam t5 = 104u
alterparam toff = 5.11u
reset
tran 1n 6.6u 0 1n
wrdata modechg_off_hi.dat v(CLK) v(xh.en) v(xh.mode)
destroy all

* DISABLE IN VOICE-DETECT MODE
alterparam mode0 = 0
alterparam toff = 7.4u
reset
tran 1n 9.5u 0 1n
wrdata modechg_off_lo.dat v(CLK) v(xh.en) v(xh.mode)
.endc
.end
