bias: vc_bias loaded by vc_timing and vc_comp, loop gain and start-up

* SUPPLY
vsup vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rfeed vsup vdd 10
cdecap vdd 0 100p
vib vdd vddb 0

* INPUTS
* EN is high for the operating point, and each transient shapes it below.
ven ens 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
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

.save v(vsup) v(vbp) v(vref) v(vrefc) v(biasok) v(x1.vrg) v(x1.ng) v(x1.start) i(v.x1.vloop) i(v.x1.vsense) i(vib)

.control
set noaskquit

* OPERATING POINT
* The start-up latch and the zero-current state make Newton's operating point unreliable here,
* so every operating point comes from a transient of 5 us with the sources at their DC values.
* ngspice repeats it before each .ac and each tran. 5 us is the shortest length that settles the
* loop at every corner (at 4 us the OTA offset was 0.5 mV off at slow_cold), and VREF is then
* within 0.5 mV of its final value. The step is 2 ns, because at 10 ns or 20 ns it stopped with
* "timestep too small" at some corners.
optran 0 0 0 2n 5u 0
op
let vfin = v(vsup)
set vfin = "$&vfin"
let iref_ua = i(v.x1.vsense)*1e6
let vref_v = v(vref)
let offset_mv = (v(x1.vrg)-v(vref))*1e3
let idd_bias_op_ua = i(vib)*1e6
echo "iref_ua = $&iref_ua"
echo "vref_v = $&vref_v"
echo "ota_offset_mv = $&offset_mv"
echo "idd_bias_op_ua = $&idd_bias_op_ua"

* LOOP GAIN, BOTH MODES
* Tian's method: one run injects a voltage at VLOOP, the other a current at ILOOP.
set mode = lo
foreach level 0 $vfin
  alter vmode dc = $level
  alter @v.x1.vloop[acmag] = 1
  alter @i.x1.iloop[acmag] = 0
  ac dec 40 1k 1g
  set p1 = "$curplot"
  let vv = v(x1.vrg)
  let iv = i(v.x1.vloop)
  alter @v.x1.vloop[acmag] = 0
  alter @i.x1.iloop[acmag] = 1
  ac dec 40 1k 1g
  let lg = -1/(1-1/(2*({$p1}.iv*v(x1.vrg)-{$p1}.vv*i(v.x1.vloop))+{$p1}.vv+i(v.x1.vloop)))
  let lgmag = abs(lg)
  let lgph = 180+180*cph(lg)/pi
  meas ac ugf when lgmag=1
  meas ac pm find lgph when lgmag=1
  let lg_db = db(lgmag[0])
  let ugf_mhz = ugf/1e6
  echo "pm_{$mode}_deg = $&pm"
  echo "ugf_{$mode}_mhz = $&ugf_mhz"
  echo "loopgain_{$mode}_db = $&lg_db"
  set pm_$mode = "$&pm"
  set mode = hi
end
let pm_deg = $pm_lo
if $pm_hi lt $pm_lo
  let pm_deg = $pm_hi
end
echo "pm_deg = $&pm_deg"
alter @v.x1.vloop[acmag] = 0
alter @i.x1.iloop[acmag] = 0

* EN STEP, PERFORMANCE MODE
* EN steps at 100 ns. VREF and VREFC count from EN, and BIASOK marks the end of hold. Final
* values are taken from 7 us to 7.9 us, since VREF and VREFC are still settling at 6 us at
* fast_hot. The EN-low pulses run after the 100 us ramp in bias_ramp.
alter vmode dc = $vfin
alter @ven[pwl] = [ 0 0 100n 0 101n $vfin 7.9u $vfin ]
tran 2n 7.9u
meas tran ifin avg i(v.x1.vsense) from=7u to=7.9u
meas tran vbpf avg v(vbp) from=7u to=7.9u
meas tran vreff avg v(vref) from=7u to=7.9u
meas tran vrefcf avg v(vrefc) from=7u to=7.9u
meas tran idd avg i(vib) from=7u to=7.9u
let half = $vfin/2
set halfv = "$&half"
meas tran tok when v(biasok)=half rise=1
let i90 = 0.9*ifin
meas tran t90 when i(v.x1.vsense)=i90 rise=1
let far = (abs(v(vbp)-vbpf) gt 0.02)*time
let vbp_settle_hi_us = (vecmax(far)-100n)*1e6
let far = (abs(v(vref)-vreff) gt 0.4m)*time
let vref_settle_us = (vecmax(far)-100n)*1e6
let far = (abs(v(vrefc)-vrefcf) gt 0.4m)*time
let vrefc_settle_us = (vecmax(far)-100n)*1e6
let far = (abs(i(v.x1.vsense)-ifin) gt 0.002*ifin)*time
let iref_settle_us = (vecmax(far)-100n)*1e6
meas tran vref_hold find v(vref) at=tok
meas tran vrefc_hold find v(vrefc) at=tok
let vref_at_hold_end_mv = (vref_hold-vreff)*1e3
let vrefc_at_hold_end_mv = (vrefc_hold-vrefcf)*1e3
let start_en = (t90-100n)*1e6
let hold_end_us = (tok-100n)*1e6
let idd_bias_ua = idd*1e6
echo "start_en_hi_us = $&start_en"
echo "hold_end_hi_us = $&hold_end_us"
echo "vbp_settle_hi_us = $&vbp_settle_hi_us"
echo "iref_settle_hi_us = $&iref_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "vrefc_settle_us = $&vrefc_settle_us"
echo "vref_at_hold_end_mv = $&vref_at_hold_end_mv"
echo "vrefc_at_hold_end_mv = $&vrefc_at_hold_end_mv"
echo "idd_bias_ua = $&idd_bias_ua"
set start_worst = "$&start_en"

* EN STEP, VOICE-DETECT MODE
* Iref and VBP settle within 4 us of EN, so final values are taken from 5.5 us to 6 us.
alter vmode dc = 0
alter @ven[pwl] = [ 0 0 100n 0 101n $vfin 6u $vfin ]
tran 2n 6u
meas tran ifin avg i(v.x1.vsense) from=5.5u to=6u
meas tran vbpf avg v(vbp) from=5.5u to=6u
let i90 = 0.9*ifin
meas tran t90 when i(v.x1.vsense)=i90 rise=1
let far = (abs(v(vbp)-vbpf) gt 0.02)*time
let vbp_settle_lo_us = (vecmax(far)-100n)*1e6
let far = (abs(i(v.x1.vsense)-ifin) gt 0.002*ifin)*time
let iref_settle_lo_us = (vecmax(far)-100n)*1e6
let start_en = (t90-100n)*1e6
echo "start_en_lo_us = $&start_en"
echo "vbp_settle_lo_us = $&vbp_settle_lo_us"
echo "iref_settle_lo_us = $&iref_settle_lo_us"
if start_en gt $start_worst
  set start_worst = "$&start_en"
end
alter vmode dc = $vfin

* SUPPLY RAMP WITH EN HIGH
* Start counts from VDD at 99 % of its final value, and an Iref that is already there counts 0.
* The 100 us ramp runs in its own bench (bias_ramp), and the 1 ms ramp is left out, since at
* 2000 points a ramp it would run for hours. The maximum step is 2 ns, because at 4 ns and
* 50 ns the ramps stopped with "timestep too small" at slow_cold.
foreach ramp 1
  let tr = $ramp*1e-6
  let tend = tr + 4e-6
  let tstep = tr/2000
  if tstep lt 4e-9
    let tstep = 4e-9
  end
  set tend = "$&tend"
  set tstep = "$&tstep"
  set tr = "$&tr"
  alter @vsup[pwl] = [ 0 0 10n 0 $tr $vfin $tend $vfin ]
  alter @ven[pwl] = [ 0 0 10n 0 $tr $vfin $tend $vfin ]
  tran $tstep $tend 0 2n
  let tavg = $tr + 3e-6
  meas tran ifin avg i(v.x1.vsense) from=$&tavg to=$tend
  let i90 = 0.9*ifin
  let v99 = 0.99*$vfin
  meas tran t99 when v(vsup)=v99 rise=1
  meas tran t90 when i(v.x1.vsense)=i90 rise=last
  let st = (t90-t99)*1e6
  if st lt 0
    let st = 0
  end
  meas tran vok when v(biasok)=$halfv rise=1
  meas tran vdd_ok find v(vsup) at=vok
  echo "start_ramp_{$ramp}us_us = $&st"
  echo "vdd_at_biasok_{$ramp}us_v = $&vdd_ok"
  if st gt $start_worst
    set start_worst = "$&st"
  end
end
echo "start_us = $start_worst"
rusage time
.endc
.end
