vitalclock period jitter estimate from the noise of the comparator, the charging current and VREFC

* The period jitter printed here is an estimate from three .noise analyses, because ngspice has
* no periodic noise analysis and its devices make no noise in a transient. Performance mode,
* ramp A. The KLU solver breaks .noise, so Sparse is set.
*
* Each share is the rms period error over the band from fdrift to 10 GHz, as a fraction of
* the period T. Noise below fdrift (flicker, mostly) moves the frequency over a 1 ms record and
* is left out. The three shares add in power, which ignores that VREF noise moves VREFC and Iref
* the same way and partly cancels in the period.
* - The comparator's output noise, referred to ramp A through the gain at the trip point,
*   moves each crossing by vn / slew, and the half period is VREFC / slew. The two crossings of
*   a period are made by different input pairs, so they add in power, sqrt(2) * vn / (2 * VREFC).
* - The current noise into the held ramp integrates on the ramp capacitance over each half
*   period. Both halves together average it over T, so its spectrum is weighted by
*   sinc(pi f T)^2 and divided by the charging current squared.
* - Each crossing compares against VREFC at that instant. Two samples T/2 apart weight the
*   spectrum of VREFC by cos(pi f T / 2)^2, and it is divided by VREFC squared.
* Above 1 / T the weights are replaced by their mean over a cycle, because the 20 points a
* decade cannot follow their ripple.
.options sparse

* BIAS DOMAIN
* vc_bias, vc_timing and vc_comp as in the top. Newton cannot find vc_bias's operating point
* (its start-up latch), so the operating point of this domain always comes from the
* pseudo-transient below.
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p
Vhigh high_s 0 {vdd}
Vlow low_s 0 0
Xbeni ENI high_s vdd 0 sg13g2_buf_1
Xbhold HOLD low_s vdd 0 sg13g2_buf_1
Xbsela SELA high_s vdd 0 sg13g2_buf_1
Xbselb SELB low_s vdd 0 sg13g2_buf_1
Xbrsta RSTA low_s vdd 0 sg13g2_buf_1
Xbrstb RSTB high_s vdd 0 sg13g2_buf_1
Xbmode MODEI high_s vdd 0 sg13g2_buf_1
Xbmodeb MODEIB low_s vdd 0 sg13g2_buf_1
Xbias vdd 0 ENI VREF VREFC VBP VBPC VBT BIASOK vc_bias
Xtiming vdd 0 VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xcomp vdd 0 HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT vc_comp
Xload clk OUT vdd 0 sg13g2_inv_1
Xok okb BIASOK vdd 0 sg13g2_inv_1

* RAMP A HELD HALFWAY
* ICHG carries the current into the ramp as a voltage, 1 V per A.
Vramp RAMPA 0 DC {0.175*vdd} AC 1
Hichg ICHG 0 Vramp 1

* TRIP DOMAIN
* A second vc_comp with VBT and VREFC from sources set to the settled values, so its operating
* points come from Newton. It gives the trip point and the comparator's own noise, which leaves
* out the noise on VBT.
Vsupt vsupt 0 {vdd}
Rsupt vsupt vddt 10
Csupt vddt 0 100p
Vhight hight_s 0 {vdd}
Vlowt lowt_s 0 0
Xbholdt HOLDT lowt_s vddt 0 sg13g2_buf_1
Xbselat SELAT hight_s vddt 0 sg13g2_buf_1
Xbselbt SELBT lowt_s vddt 0 sg13g2_buf_1
Xbmodet MODEIT hight_s vddt 0 sg13g2_buf_1
Xbmodebt MODEIBT lowt_s vddt 0 sg13g2_buf_1
Vvbtt VBTT 0 {vdd-0.4}
Vvrefct VREFCT 0 {0.35*vdd}
Vrampt RAMPAT 0 DC {0.35*vdd} AC 1
Vrampbt RAMPBT 0 0
Xcompt vddt 0 HOLDT VBTT MODEIT MODEIBT VREFCT RAMPAT RAMPBT SELAT SELBT OUTT vc_comp
Xloadt clkt OUTT vddt 0 sg13g2_inv_1

* NOISE CHECK OF THE KIT RESISTORS
* A lone rhigh and a lone rppd, each fed by a current source, must show thermal noise.
Ichk1 0 nchk1 DC 1u AC 1
Xchk1 nchk1 0 0 rhigh w=0.5u l=20u
Ichk2 0 nchk2 DC 1u AC 1
Xchk2 nchk2 0 0 rppd w=0.5u l=20u
Btemp ntemp 0 V=temper

.control
set noaskquit
set tper = 325.52e-9
set fdrift = 1e3

* SETTLE
* The pseudo-transient starts with every node at 0 V, so FAULT resets the start-up latch before
* the preset runs, as at power-up. After 5 us Iref is within 0.1 % and VREFC within 0.7 mV of
* a 40 us settle at every corner. After 3 us Iref is still 0.6 % off, and after 2 us the preset
* is still running. Values are kept in variables because every analysis opens a new plot.
optran 0 0 0 2n 5u 0
op
let tmp = v(vdd) / 2
set half = "$&tmp"
let tmp = v(VREFC)
set vrefc = "$&tmp"
let tmp = v(VBT)
set vbt = "$&tmp"
let tmp = abs(i(Vramp))
set ichg = "$&tmp"
let iref_ua = i(v.xbias.vsense) * 1e6
let vrefc_v = v(VREFC)
let vbp_v = v(VBP)
echo "iref_ua = $&iref_ua"
echo "vrefc_v = $&vrefc_v"
echo "vbp_v = $&vbp_v"
let running = (v(BIASOK) gt $half) * (v(xbias.run) gt $half) * (v(xbias.start) lt $half)
if running eq 0
  echo "Error: vc_bias is not running after the settle"
end

* CHARGING CURRENT
* Each .noise of the bias domain takes its operating point from the same pseudo-transient, so
* it lands on the settled point.
noise v(ICHG) Vramp dec 20 $fdrift 10g
setplot previous
let f = real(frequency)
let x = pi * f * $tper
let weight = (x lt pi) * (sin(x) / x)^2 + (x ge pi) * 0.5 / x^2
let psd = real(onoise_spectrum)^2 * weight
let n = length(f)
let power = mean((f[1,n-1] - f[0,n-2]) * (psd[1,n-1] + psd[0,n-2]) / 2) * (n - 1)
let tmp = sqrt(power) / $ichg * 100
set jitter_ichg = "$&tmp"

* VREFC
noise v(VREFC) Vramp dec 20 $fdrift 10g
setplot previous
let f = real(frequency)
let x = pi * f * $tper
let weight = (x lt pi) * cos(x / 2)^2 + (x ge pi) * 0.5
let psd = real(onoise_spectrum)^2 * weight
let n = length(f)
let power = mean((f[1,n-1] - f[0,n-2]) * (psd[1,n-1] + psd[0,n-2]) / 2) * (n - 1)
let tmp = sqrt(power) / $vrefc * 100
set jitter_vrefc = "$&tmp"

* TRIP DOMAIN ONLY
* The bias domain is switched off, and the pseudo-transient is switched off with it, so an
* operating point that Newton and gmin stepping cannot find stops the run.
alter Vsup dc = 0
alter Vhigh dc = 0
alter Vramp dc = 0
alter Vvbtt dc = $vbt
alter Vvrefct dc = $vrefc
optran 1 1 1 0 5u 0

* TRIP POINT
* One sweep from VREFC - 100 mV to VREFC + 30 mV, then one of 1 uV steps around the crossing.
* Each point starts from the one before it. The comparator trips early, by 8 to 32 mV over
* the corners.
let lo = $vrefc - 0.1
let hi = $vrefc + 0.03
dc Vrampt $&lo $&hi 100u
meas dc coarse when v(OUTT)=$half cross=1
let lo = coarse - 200u
let hi = coarse + 200u
dc Vrampt $&lo $&hi 1u
meas dc vtrip when v(OUTT)=$half cross=1
let slope = deriv(v(OUTT))
meas dc gain_dc find slope when v(OUTT)=$half cross=1
let trip_offset_mv = (vtrip - $vrefc) * 1e3
echo "trip_offset_mv = $&trip_offset_mv"
let tmp = vtrip
set vtrip = "$&tmp"
let tmp = gain_dc
set gain_dc = "$&tmp"

* COMPARATOR
alter Vrampt dc = $vtrip
op
let tmp = v(OUTT)
set out_trip = "$&tmp"
noise v(OUTT) Vrampt dec 20 $fdrift 10g
let tmp = onoise_total
set onoise = "$&tmp"
setplot previous
let gain = real(onoise_spectrum[0] / inoise_spectrum[0])
let vn_uv = $onoise / gain * 1e6
let jitter_comp_pct = sqrt(2) * $onoise / gain / (2 * $vrefc) * 100
let gain_ratio = $gain_dc / gain
echo "trip_out_v = $out_trip"
echo "comp_gain = $&gain"
echo "comp_gain_dc_ratio = $&gain_ratio"
echo "vn_uv = $&vn_uv"
if abs($out_trip - $half) gt 0.25 * $half
  echo "Error: the comparator is not at its trip point"
end
if abs(gain_ratio - 1) gt 0.1
  echo "Error: the noise gain differs from the slope of the sweep"
end

* PERIOD JITTER
let period_jitter_pct = sqrt(jitter_comp_pct^2 + $jitter_ichg^2 + $jitter_vrefc^2)
echo "jitter_comp_pct = $&jitter_comp_pct"
echo "jitter_ichg_pct = $jitter_ichg"
echo "jitter_vrefc_pct = $jitter_vrefc"
echo "period_jitter_pct = $&period_jitter_pct"

* RESISTOR NOISE CHECK
* The current noise of each resistor against 4kT/R from its own DC value.
op
let tmp = v(nchk1) / 1e-6
set rhigh = "$&tmp"
let tmp = v(nchk2) / 1e-6
set rppd = "$&tmp"
let tmp = v(ntemp) + 273.15
set tkelvin = "$&tmp"
noise v(nchk1) Ichk1 dec 1 1e6 1e7 0
setplot previous
let ratio = inoise_spectrum[0] / sqrt(4 * 1.380649e-23 * $tkelvin / $rhigh)
echo "rhigh_noise_ratio = $&ratio"
noise v(nchk2) Ichk2 dec 1 1e6 1e7 0
setplot previous
let ratio = inoise_spectrum[0] / sqrt(4 * 1.380649e-23 * $tkelvin / $rppd)
echo "rppd_noise_ratio = $&ratio"
rusage time
.endc
.end
