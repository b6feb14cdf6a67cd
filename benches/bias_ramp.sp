bias_ramp: vc_bias loaded by vc_timing and vc_comp, start-up on a 100 us supply ramp with EN high, then EN drops

* SUPPLY
vsup vsup 0 pwl(0 0 10n 0 100u {vdd} 110u {vdd})
rfeed vsup vdd 10
cdecap vdd 0 100p
vib vdd vddb 0

* INPUTS
* After the ramp EN drops for 10 ns, 100 ns and 1 us.
ven ens 0 pwl(0 0 10n 0 100u {vdd} 104u {vdd} 104.001u 0 104.011u 0 104.012u {vdd}
+ 105.6u {vdd} 105.601u 0 105.701u 0 105.702u {vdd} 107.2u {vdd} 107.201u 0 108.201u 0 108.202u {vdd}
+ 110u {vdd})
vmode modes 0 dc {vdd}
xbufen eni ens vdd 0 sg13g2_buf_1
xbufm modei modes vdd 0 sg13g2_buf_1
xinvm modeib modei vdd 0 sg13g2_inv_1
xbufr rst vdd vdd 0 sg13g2_buf_1
xbufh hold vdd vdd 0 sg13g2_buf_1
xbufs sel 0 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST AND ITS LOADS
* Both ramps are held in reset, so the mirror outputs run into their switches.
x1 vddb 0 eni vref vrefc vbp vbpc vbt biasok vc_bias
xtim vdd 0 vbp vbpc modei modeib rst rst rampa rampb vc_timing
xcmp vdd 0 hold vbt modei modeib vrefc rampa rampb sel sel out vc_comp
xok okb biasok vdd 0 sg13g2_inv_1

.save v(vsup) v(biasok) i(v.x1.vsense)

.control
set noaskquit

* SUPPLY RAMP WITH EN HIGH
* Start counts from VDD at 99 % of its final value, and an Iref that is already there counts 0.
* The maximum step is 2 ns, because at 4 ns and 50 ns this ramp stopped with "timestep too
* small" at slow_cold.
tran 50n 110u 0 2n
let vfin = v(vsup)[length(v(vsup))-1]
meas tran ifin avg i(v.x1.vsense) from=103u to=104u
let i90 = 0.9*ifin
let v99 = 0.99*vfin
let half = vfin/2
meas tran t99 when v(vsup)=v99 rise=1
meas tran t90 when i(v.x1.vsense)=i90 rise=last to=104u
let st = (t90-t99)*1e6
if st lt 0
  let st = 0
end
meas tran vok when v(biasok)=half rise=1
meas tran vdd_ok find v(vsup) at=vok
echo "start_us = $&st"
echo "vdd_at_biasok_v = $&vdd_ok"

* EN DROPS
* Iref must be back above 90 % and BIASOK high 1.45 to 1.75 us after each drop ends.
meas tran i1 find i(v.x1.vsense) at=105.55u
meas tran i2 find i(v.x1.vsense) at=107.15u
meas tran i3 find i(v.x1.vsense) at=109.95u
meas tran ok1 find v(biasok) at=105.55u
meas tran ok2 find v(biasok) at=107.15u
meas tran ok3 find v(biasok) at=109.95u
let rearm_ok = (i1 ge i90)*(i2 ge i90)*(i3 ge i90)*(ok1 gt half)*(ok2 gt half)*(ok3 gt half)
echo "rearm_ok = $&rearm_ok"
rusage time
.endc
.end
