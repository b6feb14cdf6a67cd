vitalclock comparator noise at the trip point

* The period jitter printed here is an estimate from .noise, because ngspice has no periodic
* noise analysis and its devices make no noise in a transient. The comparator is biased at its
* DC trip point (pair A selected, performance mode), and its output noise from 100 kHz up is
* referred back to ramp A through the DC gain. The KLU solver breaks .noise, so Sparse is set.
.options sparse
.param vtrip=0.42

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p

* CONTROL SOURCES
Veni eni_s 0 {vdd}
Vhold hold_s 0 0
Vsela sela_s 0 {vdd}
Vselb selb_s 0 0
Vrsta rsta_s 0 0
Vrstb rstb_s 0 {vdd}
Vmode mode_s 0 {vdd}
Vmodeb modeb_s 0 0
Xbeni ENI eni_s vdd 0 sg13g2_buf_1
Xbhold HOLD hold_s vdd 0 sg13g2_buf_1
Xbsela SELA sela_s vdd 0 sg13g2_buf_1
Xbselb SELB selb_s vdd 0 sg13g2_buf_1
Xbrsta RSTA rsta_s vdd 0 sg13g2_buf_1
Xbrstb RSTB rstb_s vdd 0 sg13g2_buf_1
Xbmode MODEI mode_s vdd 0 sg13g2_buf_1
Xbmodeb MODEIB modeb_s vdd 0 sg13g2_buf_1

* DEVICES UNDER TEST
Xbias vdd 0 ENI VREF VREFC VBP VBPC VBT BIASOK vc_bias
Xtiming vdd 0 VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xcomp vdd 0 HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT vc_comp
Xload clk OUT vdd 0 sg13g2_inv_1
Xok okb BIASOK vdd 0 sg13g2_inv_1

* RAMP A HELD AT THE TRIP POINT
Vramp RAMPA 0 DC {vtrip} AC 1

* NOISE CHECK OF THE KIT RESISTORS
* A lone rhigh and a lone rppd, each fed by a current source, must show thermal noise.
Ichk1 0 nchk1 DC 1u AC 1
Xchk1 nchk1 0 0 rhigh w=0.5u l=20u
Ichk2 0 nchk2 DC 1u AC 1
Xchk2 nchk2 0 0 rppd w=0.5u l=20u
Btemp ntemp 0 V=temper

.control
* trip point by bisection on OUT at half the supply; values are kept in variables because
* every analysis opens a new plot
op
let tmp = v(vdd) / 2
set half = "$&tmp"
let tmp = v(VREFC) - 0.03
set lo = "$&tmp"
let tmp = v(VREFC) + 0.03
set hi = "$&tmp"
repeat 25
  let tmp = ($lo + $hi) / 2
  set mid = "$&tmp"
  alter Vramp dc = $mid
  op
  if v(OUT) gt $half
    set hi = $mid
  else
    set lo = $mid
  end
end
let tmp = ($lo + $hi) / 2
set vt = "$&tmp"
alter Vramp dc = $vt
op
let tmp = v(VREFC)
set vref = "$&tmp"
let offset = ($vt - $vref) * 1e3
echo "trip_offset_mv = $&offset"

* DC gain to OUT at the trip point
ac lin 1 1e5 1e5
let tmp = abs(v(OUT))
set gain = "$&tmp"
echo "gain = $gain"

* comparator noise, referred to ramp A through the DC gain
noise v(OUT) Vramp dec 20 1e5 1e10 0
* A crossing moves by vn / slew and the half period is VREFC / slew, so the slew cancels.
* Two crossings a period add in power.
let vn = onoise_total / $gain
let jit = sqrt(2) * vn / (2 * $vref) * 100
let vn_uv = vn * 1e6
echo "vn_uv = $&vn_uv"
echo "period_jitter_pct = $&jit"

* resistor noise check: the current noise of each resistor against 4kT/R from its own DC value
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
.endc
.end
