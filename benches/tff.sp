vc_tff bench: toggling, hold, mode re-timing, watchdog and standby current
.csparam vddc={vdd}
* A tighter truncation error check than the default (trtol 7) keeps the PSP devices converging
* on OUT's slow fall at the fast and slow corners.
.option trtol=1

* SUPPLIES
Vdut vdd_src 0 {vdd}
Rdut vdd_src vdd 10
Cdut vdd 0 100p
Vaux vaux 0 {vdd}

* LOGIC INPUTS
Ven en_src 0 pwl(0 0 1.2u 0 1.201u {vdd} 9.4u {vdd} 9.401u 0 10.4u 0 10.401u {vdd})
Vbiasok biasok_src 0 pwl(0 0 1.35u 0 1.351u {vdd} 10.2u {vdd} 10.201u 0 10.6u 0 10.601u {vdd}
+ 11.1u {vdd} 11.101u 0 11.3u 0 11.301u {vdd})
Vmode mode_src 0 pwl(0 {vdd} 1.05u {vdd} 1.051u 0 1.15u 0 1.151u {vdd} 1.9069u {vdd} 1.9079u 0
+ 2.64432u 0 2.64532u {vdd})
Xbuf_en en en_src vaux 0 sg13g2_buf_1
Xbuf_biasok biasok biasok_src vaux 0 sg13g2_buf_1
Xbuf_mode mode mode_src vaux 0 sg13g2_buf_1

* COMPARATOR IMITATION
* Fast rise, 0.1 V/ns fall, 3 kohm source. A wide NMOS stands for the clamp in vc_comp, which
* pulls OUT low while HOLD is high, and is most of the load on HOLD.
Vfast out1 0 pulse(0 {vdd} 1.5u 0.5n {vdd*1e-8} 14.5n 162.76n 24)
Vslow out2 out1 pulse(0 {vdd} 5.5u 0.5n {vdd*1e-8} 40n 651n 6)
Vevents out3 out2 pwl(0 0 9.2u 0 9.2005u {vdd} 9.215u {vdd} {9.215u+vdd*1e-8} 0
+ 9.6u 0 9.6005u {vdd} 9.615u {vdd} {9.615u+vdd*1e-8} 0
+ 10u 0 10.0005u {vdd} 10.015u {vdd} {10.015u+vdd*1e-8} 0
+ 10.9u 0 10.9005u {vdd} 10.915u {vdd} {10.915u+vdd*1e-8} 0
+ 11.8u 0 11.8005u {vdd} 13.8u {vdd} {13.8u+vdd*1e-8} 0)
Vresume out_src out3 pulse(0 {vdd} 15u 0.5n {vdd*1e-8} 14.5n 162.76n 4)
Rout out_src out 3k
Xclamp out hold 0 0 sg13_lv_nmos w=20u l=0.13u

* DEVICE UNDER TEST
Xdut vdd 0 en mode biasok out eni hold sela selb rsta rstb modei modeib clk vc_tff

* LOADS
Xclk_load clk_buf clk vaux 0 sg13g2_buf_2
Cclk clk 0 50f
Csela sela 0 20f
Cselb selb 0 20f
Crsta rsta 0 20f
Crstb rstb 0 20f
Cmodei modei 0 60f
Cmodeib modeib 0 60f
Ceni eni 0 20f

.save v(out) v(clk) v(hold) v(eni) v(sela) v(selb) v(rsta) v(rstb) v(modei) v(modeib) i(Vdut)
.tran 1n 15.7u

.control
run
let vh = vddc/2
let lo = 0.1*vddc
let hi = 0.9*vddc

* EDGES BETWEEN SAMPLES
let n = length(time)
let last = n - 1
let prev = n - 2
let t = time[1,$&last]
let out_high = v(out) gt vh
let clk_high = v(clk) gt vh
let modei_high = v(modei) gt vh
let out_rise = (out_high[1,$&last] - out_high[0,$&prev]) gt 0.5
let clk_edge = abs(clk_high[1,$&last] - clk_high[0,$&prev])
let modei_edge = abs(modei_high[1,$&last] - modei_high[0,$&prev])
let out_now = out_high[1,$&last]

* TOGGLING
* Counts are means times lengths, so they are compared within 0.5.
* Every CLK edge must come while OUT is high, one for each rising edge of OUT. A second toggle
* on the slow fall would come while OUT is already low.
let fast = (t gt 1.45u)*(t lt 5.4u)
let slow = (t gt 5.45u)*(t lt 9u)
let resume = (t gt 14.9u)*(t lt 15.7u)
let fast_rises = mean(out_rise*fast)*length(t)
let fast_good = mean(clk_edge*out_now*fast)*length(t)
let fast_bad = mean(clk_edge*(1 - out_now)*fast)*length(t)
let slow_rises = mean(out_rise*slow)*length(t)
let slow_good = mean(clk_edge*out_now*slow)*length(t)
let slow_bad = mean(clk_edge*(1 - out_now)*slow)*length(t)
let hold_running = vecmax(v(hold)*(time gt 1.45u)*(time lt 9u))
let toggle_ok = (abs(fast_rises - 24) lt 0.5)*(abs(fast_good - 24) lt 0.5)*(fast_bad lt 0.5)
let toggle_ok = toggle_ok*(abs(slow_rises - 6) lt 0.5)*(abs(slow_good - 6) lt 0.5)*(slow_bad lt 0.5)
let toggle_ok = toggle_ok*(hold_running lt lo)
echo "toggle_ok = $&toggle_ok"

* HOLD AND ENABLE
meas tran standby_clk find v(clk) at=1u
meas tran standby_hold find v(hold) at=1u
meas tran standby_eni find v(eni) at=1u
meas tran standby_sela find v(sela) at=1u
meas tran standby_selb find v(selb) at=1u
meas tran standby_rsta find v(rsta) at=1u
meas tran standby_rstb find v(rstb) at=1u
let hold_ok = (standby_clk lt lo)*(standby_hold gt hi)*(standby_eni lt lo)
let hold_ok = hold_ok*(standby_sela lt lo)*(standby_selb lt lo)*(standby_rsta gt hi)*(standby_rstb gt hi)
meas tran biasing_eni find v(eni) at=1.3u
meas tran biasing_hold find v(hold) at=1.3u
let hold_ok = hold_ok*(biasing_eni gt hi)*(biasing_hold gt hi)
meas tran run_clk find v(clk) at=1.45u
meas tran run_hold find v(hold) at=1.45u
meas tran run_sela find v(sela) at=1.45u
meas tran run_selb find v(selb) at=1.45u
meas tran run_rsta find v(rsta) at=1.45u
meas tran run_rstb find v(rstb) at=1.45u
let hold_ok = hold_ok*(run_clk lt lo)*(run_hold lt lo)*(run_sela lt lo)*(run_selb gt hi)
let hold_ok = hold_ok*(run_rsta gt hi)*(run_rstb lt lo)
meas tran high_sela find v(sela) at=9.3u
meas tran high_selb find v(selb) at=9.3u
meas tran high_rsta find v(rsta) at=9.3u
meas tran high_rstb find v(rstb) at=9.3u
let hold_ok = hold_ok*(high_sela gt hi)*(high_selb lt lo)*(high_rsta lt lo)*(high_rstb gt hi)
meas tran disable_eni find v(eni) at=9.5u
meas tran disable_hold find v(hold) at=9.5u
meas tran disable_clk find v(clk) at=9.5u
meas tran disable_fall when v(clk)=$&vh fall=1 td=9.25u
let hold_ok = hold_ok*(disable_eni gt hi)*(disable_hold lt lo)*(disable_clk gt hi)
let hold_ok = hold_ok*(disable_fall gt 9.6u)*(disable_fall lt 9.605u)
meas tran off_hold find v(hold) at=9.8u
meas tran off_eni find v(eni) at=9.8u
meas tran off_sela find v(sela) at=9.8u
meas tran off_selb find v(selb) at=9.8u
meas tran off_rsta find v(rsta) at=9.8u
meas tran off_rstb find v(rstb) at=9.8u
meas tran off_clk find v(clk) at=10.1u
let hold_ok = hold_ok*(off_hold gt hi)*(off_eni lt lo)*(off_sela lt lo)*(off_selb lt lo)
let hold_ok = hold_ok*(off_rsta gt hi)*(off_rstb gt hi)*(off_clk lt lo)
meas tran lost_clk_before find v(clk) at=11u
meas tran lost_clk find v(clk) at=11.15u
meas tran lost_hold find v(hold) at=11.15u
meas tran lost_eni find v(eni) at=11.15u
meas tran lost_rsta find v(rsta) at=11.15u
meas tran lost_rstb find v(rstb) at=11.15u
meas tran lost_sela find v(sela) at=11.15u
meas tran lost_selb find v(selb) at=11.15u
let hold_ok = hold_ok*(lost_clk_before gt hi)*(lost_clk lt lo)*(lost_hold gt hi)*(lost_eni gt hi)
let hold_ok = hold_ok*(lost_rsta gt hi)*(lost_rstb gt hi)*(lost_sela lt lo)*(lost_selb lt lo)
echo "hold_ok = $&hold_ok"

* MODE RE-TIMING
* MODE falls in the low time before pulse 3 of the fast burst and rises in the high time of
* pulse 7. MODEI must move within 25 ns of the start of that pulse's fall and nowhere else.
meas tran hold_mode_low find v(modei) at=1.06u
meas tran hold_mode_lowb find v(modeib) at=1.06u
meas tran hold_mode_high find v(modei) at=1.16u
meas tran hold_mode_highb find v(modeib) at=1.16u
let mode_ok = (hold_mode_low lt lo)*(hold_mode_lowb gt hi)*(hold_mode_high gt hi)*(hold_mode_highb lt lo)
meas tran modei_fall when v(modei)=$&vh fall=1 td=1.45u
meas tran modei_rise when v(modei)=$&vh rise=1 td=1.45u
let mode_ok = mode_ok*(modei_fall gt 2.00328u)*(modei_fall lt 2.02828u)
let mode_ok = mode_ok*(modei_rise gt 2.65432u)*(modei_rise lt 2.67932u)
let mode_edges = mean(modei_edge*fast)*length(t)
let mode_ok = mode_ok*(abs(mode_edges - 2) lt 0.5)
meas tran modeib_late find v(modeib) at=2.1u
let mode_ok = mode_ok*(modeib_late gt hi)
echo "mode_ok = $&mode_ok"

* WATCHDOG
* OUT sticks high from 11.8 us to 13.8 us. The pulses from 15 us must toggle again.
meas tran watchdog_fire when v(hold)=$&vh rise=1 td=11.7u
meas tran watchdog_release when v(hold)=$&vh fall=1 td=11.7u
let watchdog_us = (watchdog_fire - 11.8u)*1e6
echo "watchdog_us = $&watchdog_us"
let hold_length = watchdog_release - watchdog_fire
let resume_rises = mean(out_rise*resume)*length(t)
let resume_good = mean(clk_edge*out_now*resume)*length(t)
let resume_bad = mean(clk_edge*(1 - out_now)*resume)*length(t)
let watchdog_release_ok = (hold_length gt 0.1u)*(hold_length lt 1.5u)
let watchdog_release_ok = watchdog_release_ok*(abs(resume_rises - 4) lt 0.5)
let watchdog_release_ok = watchdog_release_ok*(abs(resume_good - 4) lt 0.5)*(resume_bad lt 0.5)
echo "watchdog_release_ok = $&watchdog_release_ok"

* SUPPLY CURRENT
* averaged over whole OUT periods: twelve of the fast burst, four of the slow one
meas tran standby_current avg i(Vdut) from=0.4u to=1u
let idd_standby_na = -standby_current*1e9
echo "idd_standby_na = $&idd_standby_na"
meas tran fast_current avg i(Vdut) from=3.1276u to=5.08072u
let idd_fast_ua = -fast_current*1e6
echo "idd_fast_ua = $&idd_fast_ua"
meas tran slow_current avg i(Vdut) from=6.151u to=8.755u
let idd_slow_ua = -slow_current*1e6
echo "idd_slow_ua = $&idd_slow_ua"

* CLOCK TO Q
meas tran clk_to_q trig v(out) val=$&vh rise=1 td=3.1u targ v(clk) val=$&vh cross=1 td=3.1u
let clk_q_ns = clk_to_q*1e9
echo "clk_q_ns = $&clk_q_ns"
.endc
.end
