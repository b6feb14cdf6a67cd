vitalclock model flip-flop bench: toggle and MODEI delays of vc_tff

* OUT is a source with the edges and high time (at half supply) that model_ramp.sp measures on
* the comparator's output, as straight edges with the same 20 to 80 % times. The first pulse
* releases ramp A, so it has pair B's edges, and the second releases ramp B. MODE then changes,
* and the third pulse moves MODEI on its fall. Each mode is a run of its own, with its edges.
* vc_timing and vc_comp load the outputs with their tails and mirrors off, and the wires are
* those of vc_top.
.param mhi=1 rise1=1n fall1=1.3n width1=6n rise2=1n fall2=1.3n width2=6n
.csparam mhi={mhi}

* SUPPLIES
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p
Vaux vaux 0 {vdd}

* LOGIC INPUTS
Ven en_s 0 PWL(0 0 10n 0 11n {vdd})
Vbiasok biasok_s 0 PWL(0 0 30n 0 31n {vdd})
Vmode mode_s 0 PWL(0 {vdd*mhi} 135n {vdd*mhi} 136n {vdd*(1-mhi)})
Xben EN en_s vaux 0 sg13g2_buf_1
Xbbiasok BIASOK biasok_s vaux 0 sg13g2_buf_1
Xbmode MODE mode_s vaux 0 sg13g2_buf_1
Vout OUT 0 PWL(0 0 60n 0 {60n+rise1} {vdd} {60n+rise1/2+width1-fall1/2} {vdd}
+ {60n+rise1/2+width1+fall1/2} 0 110n 0 {110n+rise2} {vdd} {110n+rise2/2+width2-fall2/2} {vdd}
+ {110n+rise2/2+width2+fall2/2} 0 160n 0 {160n+rise1} {vdd} {160n+rise1/2+width1-fall1/2} {vdd}
+ {160n+rise1/2+width1+fall1/2} 0)

* DEVICE UNDER TEST
Xtff vdd 0 EN MODE BIASOK OUT ENI HOLD SELA SELB RSTA RSTB MODEI MODEIB CLK vc_tff

* LOADS
Vbias_off vbias_off 0 {vdd}
Vrefc VREFC 0 {0.35*vdd}
Xtiming vdd 0 vbias_off vbias_off MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xcomp vdd 0 HOLD vbias_off MODEI MODEIB VREFC RAMPA RAMPB SELA SELB out_comp vc_comp
XclkLoad CLKL CLK vaux 0 sg13g2_buf_2
Cclkl CLKL 0 20f
Cclk CLK 0 50f

* WIRE LOADS AS IN VC_TOP
Cw_rampa RAMPA 0 4f
Cw_rampb RAMPB 0 4f
Cw_out OUT 0 3f
Cw_sela SELA 0 4f
Cw_selb SELB 0 4f
Cw_rsta RSTA 0 4f
Cw_rstb RSTB 0 4f
Cw_modei MODEI 0 8f
Cw_modeib MODEIB 0 8f
Cw_hold HOLD 0 4f

.save v(OUT) v(MODE) v(HOLD) v(RSTA) v(RSTB) v(MODEI) v(CLK)

.tran 0.05n 210n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
run
if mhi > 0.5
  wrdata model_tff_hi.dat v(OUT) v(MODE) v(HOLD) v(RSTA) v(RSTB) v(MODEI) v(CLK)
else
  wrdata model_tff_lo.dat v(OUT) v(MODE) v(HOLD) v(RSTA) v(RSTB) v(MODEI) v(CLK)
end
.endc
.end
