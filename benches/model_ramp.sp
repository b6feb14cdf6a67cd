vitalclock model ramp bench: both ramps and pairs in a loop closed by an ideal toggle

* Each mode gets a run of its own, timed as the whole-circuit bench model_osc.sp so that the
* bias and the kickback on VREFC are in the same state. BIASOK ends hold, and OUT then clocks
* an ideal toggle until tforce, so every ramp is released right after the other's trip. From
* tforce each pair in turn takes its ramp, forced through VREFC at a fifth of the voice-detect
* slope for the comparator's threshold. The drivers of SELA, SELB, RSTA, RSTB and CLK and the
* load on OUT copy those of vc_tff, and the wire loads are those of vc_top.
.param mhi=1 tforce=4.5u tsweep=0.6u
.param tfa={tforce+50n} tfb={tfa+tsweep+50n} tend={tfb+tsweep+50n}

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p
Vit vdd vddt 0

* CONTROL SOURCES
Veni eni_s 0 PWL(0 0 10n 0 11n {vdd})
Vmode mode_s 0 {vdd*mhi}
Vmodeb modeb_s 0 {vdd*(1-mhi)}
Vrun run_s 0 PWL(0 {vdd} {tforce} {vdd} {tforce+1n} 0)
Vfa fa_s 0 PWL(0 0 {tfa} 0 {tfa+1n} {vdd} {tfb-50n} {vdd} {tfb-49n} 0)
Vfb fb_s 0 PWL(0 0 {tfb} 0 {tfb+1n} {vdd} {tend} {vdd})
Vone one_s 0 {vdd}
Vzero zero_s 0 0
Xbeni ENI eni_s vdd 0 sg13g2_buf_1
Xbmode MODEI mode_s vdd 0 sg13g2_buf_1
Xbmodeb MODEIB modeb_s vdd 0 sg13g2_buf_1
Xhold HOLD BIASOK vdd 0 sg13g2_inv_1

* IDEAL TOGGLE
* SELA is (Q and RUN) or FA, SELB is (not Q and RUN) or FB, and hold clears Q. The toggle's
* delay makes the hand-over about as late after OUT's rise as in vc_tff, so that the run keeps
* time with model_osc.sp.
Aadc [OUT run_s fa_s fb_s one_s zero_s HOLD] [outd rund fad fbd oned zerod holdd] adc_half
Aclk [outd rund] clkd and_ideal
Aq oned clkd zerod holdd qd qbd tff_ideal
Aqa [qd rund] qad and_ideal
Aqb [qbd rund] qbad and_ideal
Asa [qad fad] selad or_ideal
Asb [qbad fbd] selbd or_ideal
Ana selad selanot inv_ideal
Anb selbd selbnot inv_ideal
Adac [selanot selbnot] [sela_in selb_in] dac_vdd
.model adc_half adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model and_ideal d_and(rise_delay=10p fall_delay=10p)
.model or_ideal d_or(rise_delay=10p fall_delay=10p)
.model inv_ideal d_inverter(rise_delay=10p fall_delay=10p)
.model tff_ideal d_tff(clk_delay=1.05n set_delay=100p reset_delay=100p ic=0 rise_delay=10p fall_delay=10p)

* STEERING, RESET AND CLOCK DRIVERS AS IN VC_TFF
XSAN SELA sela_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
XSAP SELA sela_in vdd vdd sg13_lv_pmos w=1u l=0.13u
XSBN1 SELB selb_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XSBN2 SELB HOLD 0 0 sg13_lv_nmos w=0.3u l=0.13u
XSBP1 sbp selb_in vdd vdd sg13_lv_pmos w=1u l=0.13u
XSBP2 SELB HOLD sbp vdd sg13_lv_pmos w=1u l=0.13u
XRAN RSTA SELA 0 0 sg13_lv_nmos w=0.5u l=0.13u
XRAP RSTA SELA vdd vdd sg13_lv_pmos w=1u l=0.13u
XRBN RSTB SELB 0 0 sg13_lv_nmos w=0.5u l=0.13u
XRBP RSTB SELB vdd vdd sg13_lv_pmos w=1u l=0.13u
XCON CLK RSTA 0 0 sg13_lv_nmos w=1u l=0.13u
XCOP CLK RSTA vdd vdd sg13_lv_pmos w=2u l=0.13u
XclkLoad CLKL CLK vdd 0 sg13g2_buf_2
Cclkl CLKL 0 20f
Cclk CLK 0 50f

* OUT LOAD AS IN VC_TFF
XIN clock_n OUT 0 0 sg13_lv_nmos w=0.3u l=0.8u
XIP clock_n OUT vdd vdd sg13_lv_pmos w=0.3u l=1.6u
XCN clock clock_n 0 0 sg13_lv_nmos w=0.3u l=0.13u
XCP clock clock_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Cw_clock clock 0 2f

* FORCED RAMPS
* The forcing source follows VREFC, from 65 mV below it to 15 mV above at 133 mV/us. The trip
* points lie between -30 mV (fast_hot) and +1 mV (slow_cold), and OUT falls after the forcing
* starts only if the ramp is well below its trip point.
Voffset offset 0 PWL(0 -0.065 {tfa} -0.065 {tfa+tsweep} 0.015 {tfb-1n} 0.015 {tfb} -0.065
+ {tfb+tsweep} 0.015)
Bforce force 0 V = v(VREFC) + v(offset)
Sfa RAMPA force fa_s 0 sw_force
Sfb RAMPB force fb_s 0 sw_force
.model sw_force sw vt={0.5*vdd} vh=0 ron=2k roff=1e15

* DEVICES UNDER TEST
Xbias vdd 0 ENI VREF VREFC VBP VBPC VBT BIASOK vc_bias
Xtiming vddt 0 VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xcomp vdd 0 HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT vc_comp

* WIRE LOADS AS IN VC_TOP
Cw_rampa RAMPA 0 4f
Cw_rampb RAMPB 0 4f
Cw_vrefc VREFC 0 5f
Cw_vbp VBP 0 10f
Cw_vbpc VBPC 0 10f
Cw_vbt VBT 0 6f
Cw_out OUT 0 3f
Cw_sela SELA 0 4f
Cw_selb SELB 0 4f
Cw_rsta RSTA 0 4f
Cw_rstb RSTB 0 4f
Cw_modei MODEI 0 8f
Cw_modeib MODEIB 0 8f
Cw_hold HOLD 0 4f

.save v(ENI) v(BIASOK) v(RAMPA) v(RAMPB) v(VREFC) v(OUT) v(RSTA) v(RSTB) v(SELA) v(SELB) v(offset) i(Vit)

.control
set wr_singlescale
set wr_vecnames
* The times of each run are printed for the measurement.
let tsweep = 0.6e-6
foreach m 1 0
  if $m eq 1
    alterparam mhi=1
    alterparam tforce=4.5u
    let tforce = 4.5e-6
    set name = hi
  else
    alterparam mhi=0
    alterparam tforce=7.8u
    let tforce = 7.8e-6
    set name = lo
  end
  reset
  let tfa = tforce + 50e-9
  let tfb = tfa + tsweep + 50e-9
  let tend = tfb + tsweep + 50e-9
  tran 0.5n $&tend 0 1n
  wrdata model_ramp_{$name}.dat v(ENI) v(BIASOK) v(RAMPA) v(RAMPB) v(VREFC) v(OUT) v(RSTA) v(RSTB) v(SELA) v(SELB) v(offset) i(Vit)
  echo "tforce_{$name} = $&tforce"
  echo "tfa_{$name} = $&tfa"
  echo "tfb_{$name} = $&tfb"
  echo "tend_{$name} = $&tend"
end
.endc
.end
