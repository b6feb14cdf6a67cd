vc_timing block bench: ramp charging current against the reference, performance mode
.csparam vddc={vdd}

* SUPPLIES
* vc_timing has its own feed, so its current is the two outputs' alone.
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p
Vit vdd vddt 0

* REFERENCE
* Three units with their cascodes, diode-connected through the cascodes as in the current
* generator, and sunk by 800 kohm of rppd. Vref measures the reference current.
Vref vdd vddr 0
Xr1 rs1 VBP vddr vddr sg13_lv_pmos w=2u l=4u
Xr2 rs2 VBP vddr vddr sg13_lv_pmos w=2u l=4u
Xr3 rs3 VBP vddr vddr sg13_lv_pmos w=2u l=4u
Xrc1 VBP VBPC rs1 vddr sg13_lv_pmos w=2u l=1u
Xrc2 VBP VBPC rs2 vddr sg13_lv_pmos w=2u l=1u
Xrc3 VBP VBPC rs3 vddr sg13_lv_pmos w=2u l=1u
Xrr1 VBP rr 0 rppd w=0.5u l=19.5u b=38
Xrr2 rr 0 0 rppd w=0.5u l=19.5u b=38

* CASCODE BIAS
* A diode and 218 kohm drop VBPC about 0.25 V below VBP, as in the current generator.
Xq1 nq nq vdd vdd sg13_lv_pmos w=4u l=1u
Xqr nq VBPC 0 rppd w=0.5u l=17u b=23
Xqs VBPC qs 0 rppd w=0.5u l=19.5u b=38
Xqs2 qs 0 0 rppd w=0.5u l=19.5u b=38
Xqc VBPC 0 cap_cmim w=20u l=20u

* CONTROLS
* Performance mode. Ramp A is released at 1 us while ramp B stays reset.
Vmode mode_s 0 {vdd}
Vmodeb modeb_s 0 0
Vrsta rsta_s 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vrstb rstb_s 0 {vdd}
Xbmode MODEI mode_s vdd 0 sg13g2_buf_1
Xbmodeb MODEIB modeb_s vdd 0 sg13g2_buf_1
Xbrsta RSTA rsta_s vdd 0 sg13g2_buf_1
Xbrstb RSTB rstb_s vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
* Each ramp carries the gate of a comparator input device, as in the top.
Xdut vddt 0 VBP VBPC MODEI MODEIB RSTA RSTB RAMPA RAMPB vc_timing
Xga pa RAMPA pa vdd sg13_lv_pmos w=16u l=0.35u ng=2
Xgb pb RAMPB pb vdd sg13_lv_pmos w=16u l=0.35u ng=2
Xpa vdd pa 0 rppd w=0.5u l=19.5u b=38
Xpb vdd pb 0 rppd w=0.5u l=19.5u b=38

.save v(RAMPA) v(RSTA) i(Vit) i(Vref)
.tran 0.5n 1.3u 0 1n

.control
run
* Both outputs carry the same current, one into ramp A and one into B's reset switch.
let half = vddc / 2
meas tran release when v(RSTA)=$&half fall=1
let t0 = release + 20e-9
meas tran top when v(RAMPA)=0.42 rise=1
meas tran iout avg i(Vit) from=$&t0 to=$&top
meas tran iref avg i(Vref) from=0.9u to=1u
meas tran v1 find v(RAMPA) at=$&t0
let t1 = t0 + 100e-9
meas tran v2 find v(RAMPA) at=$&t1
let ichg = iout / 2 * 1e6
let ratio = iout / 2 / iref
let ceff = iout / 2 * 100e-9 / (v2 - v1) * 1e12
echo "ichg_hi_ua = $&ichg"
echo "ratio_hi = $&ratio"
echo "ceff_pf = $&ceff"
.endc
.end
