vitalclock comparator and ramp bench

.param mhi=0 tp=1u

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p
Vic vdd vddc 0
Vit vdd vddt 0

* CONTROL SOURCES
Veni eni_s 0 PWL(0 0 10n 0 11n {vdd})
Vmode mode_s 0 {vdd*mhi}
Vmodeb modeb_s 0 {vdd*(1-mhi)}
Vhold hold_s 0 PWL(0 {vdd} 1.5u {vdd} 1.501u 0)
Vselb selb_s 0 PWL(0 0 1.5u 0 1.501u {vdd} {1.5u+tp} {vdd} {1.501u+tp} 0)
Vsela sela_s 0 PWL(0 0 {1.5u+tp} 0 {1.501u+tp} {vdd})
Vrstb rstb_s 0 PWL(0 {vdd} 1.5u {vdd} 1.501u 0 {1.45u+tp} 0 {1.451u+tp} {vdd})
Vrsta rsta_s 0 PWL(0 {vdd} {1.5u+tp} {vdd} {1.501u+tp} 0)
Xbeni ENI eni_s vdd 0 sg13g2_buf_1
Xbmode MODEI mode_s vdd 0 sg13g2_buf_1
Xbmodeb MODEIB modeb_s vdd 0 sg13g2_buf_1
Xbhold HOLD hold_s vdd 0 sg13g2_buf_1
Xbsela SELA sela_s vdd 0 sg13g2_buf_1
Xbselb SELB selb_s vdd 0 sg13g2_buf_1
Xbrsta RSTA rsta_s vdd 0 sg13g2_buf_1
Xbrstb RSTB rstb_s vdd 0 sg13g2_buf_1

* DEVICES UNDER TEST
Xbias vdd 0 ENI VREF VREFC VBP VBPC VBT BIASOK vc_bias
Xtiming vddt 0 VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xcomp vddc 0 HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT vc_comp
Xload clk OUT vdd 0 sg13g2_inv_1
Xok okb BIASOK vdd 0 sg13g2_inv_1

.save v(vdd) v(RAMPA) v(RAMPB) v(VREFC) v(OUT) v(RSTA) v(RSTB) i(Vic) i(Vit)

.control
* Each mode gets a run of its own, because a mode change moves VBP for about 2 us. Phase 1
* releases ramp B as the hold ends, and phase 2 hands over to ramp A together with the tail,
* as the flip-flop does.
foreach m 0 1
  if $m eq 0
    alterparam mhi=0
    alterparam tp=1u
    let tphase = 1e-6
    set name = lo
  else
    alterparam mhi=1
    alterparam tp=0.3u
    let tphase = 0.3e-6
    set name = hi
  end
  reset
  let tstop = 1.5e-6 + 2 * tphase
  tran 0.5n $&tstop 0 1n

  * release, crossing and trip
  meas tran vsupply avg v(vdd) from=1u to=1.5u
  let half = vsupply / 2
  let t2 = 1.5e-6 + tphase
  meas tran rel1 when v(RSTB)=$&half fall=1
  meas tran rel2 when v(RSTA)=$&half fall=1
  meas tran x1 when v(RAMPB)=v(VREFC) rise=1 from=1.5u
  meas tran x2 when v(RAMPA)=v(VREFC) rise=1 from=$&t2
  meas tran o1 when v(OUT)=$&half rise=1 from=1.5u
  meas tran o2 when v(OUT)=$&half rise=1 from=$&t2
  meas tran ramp1 find v(RAMPB) at=$&o1
  meas tran ref1 find v(VREFC) at=$&o1
  meas tran ramp2 find v(RAMPA) at=$&o2
  meas tran ref2 find v(VREFC) at=$&o2

  * start voltage, extrapolated back to the release from 10 ns and 40 ns after it
  let t = rel1 + 10e-9
  meas tran s1a find v(RAMPB) at=$&t
  let t = rel1 + 40e-9
  meas tran s1b find v(RAMPB) at=$&t
  let t = rel2 + 10e-9
  meas tran s2a find v(RAMPA) at=$&t
  let t = rel2 + 40e-9
  meas tran s2b find v(RAMPA) at=$&t

  * currents and ramp capacitance
  let t = rel2 + 20e-9
  meas tran k1 find v(RAMPA) at=$&t
  let t = rel2 + 70e-9
  meas tran k2 find v(RAMPA) at=$&t
  * both outputs carry the same current, one into its ramp and one into its reset switch
  let t = rel2 + 20e-9
  meas tran it avg i(Vit) from=$&t to=$&x2
  meas tran ic avg i(Vic) from=1.5u to=$&tstop

  let tdb = (o1 - x1) * 1e9
  let tda = (o2 - x2) * 1e9
  let tdw = (tda gt tdb) * tda + (tda le tdb) * tdb
  let vtb = (ramp1 - ref1) * 1e3
  let vta = (ramp2 - ref2) * 1e3
  let vtw = (abs(vta) gt abs(vtb)) * vta + (abs(vta) le abs(vtb)) * vtb
  let v0b = (s1a - (s1b - s1a) / 3) * 1e3
  let v0a = (s2a - (s2b - s2a) / 3) * 1e3
  let v0w = (abs(v0a) gt abs(v0b)) * v0a + (abs(v0a) le abs(v0b)) * v0b
  let ichg = it / 2 * 1e6
  let ceff = it / 2 * 50e-9 / (k2 - k1) * 1e12
  let idd = ic * 1e6
  echo "td_{$name}_ns = $&tdw"
  echo "vth_{$name}_mv = $&vtw"
  echo "ichg_{$name}_ua = $&ichg"
  echo "idd_comp_{$name}_ua = $&idd"
  echo "ceff_{$name}_pf = $&ceff"
  echo "v0_{$name}_mv = $&v0w"
  echo "td_ba_{$name}_ns = $&tdb $&tda"
  echo "v0_ba_{$name}_mv = $&v0b $&v0a"
  if $m eq 0
    set v0lo = "$&v0w"
  else
    set v0hi = "$&v0w"
  end
end

* FIGURES OVER BOTH MODES
let v0l = $v0lo
let v0h = $v0hi
let v0 = (abs(v0l) gt abs(v0h)) * v0l + (abs(v0l) le abs(v0h)) * v0h
echo "v0_mv = $&v0"
.endc
.end
