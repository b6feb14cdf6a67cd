vc_comp block bench: comparator delay in performance mode
.csparam vddc={vdd}

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 10
Csup vdd 0 100p

* TAIL BIAS
* A diode of one tail unit fed through 800 kohm of rppd carries about the reference current,
* as VBT does in the top, and follows the rppd corner as the reference does.
Xbt VBT VBT vdd vdd sg13_lv_pmos w=4u l=1u
Xrb1 VBT rb1 0 rppd w=0.5u l=19.5u b=38
Xrb2 rb1 0 0 rppd w=0.5u l=19.5u b=38
Xcbt VBT 0 cap_cmim w=18u l=18u

* COMPARATOR REFERENCE
* 7 of 20 equal rhigh units, 0.35 VDD, with a 2 pF decap as on VREFC
Xr1 vdd d19 0 rhigh w=0.5u l=28u b=1
Xr2 d19 d18 0 rhigh w=0.5u l=28u b=1
Xr3 d18 d17 0 rhigh w=0.5u l=28u b=1
Xr4 d17 d16 0 rhigh w=0.5u l=28u b=1
Xr5 d16 d15 0 rhigh w=0.5u l=28u b=1
Xr6 d15 d14 0 rhigh w=0.5u l=28u b=1
Xr7 d14 d13 0 rhigh w=0.5u l=28u b=1
Xr8 d13 d12 0 rhigh w=0.5u l=28u b=1
Xr9 d12 d11 0 rhigh w=0.5u l=28u b=1
Xr10 d11 d10 0 rhigh w=0.5u l=28u b=1
Xr11 d10 d9 0 rhigh w=0.5u l=28u b=1
Xr12 d9 d8 0 rhigh w=0.5u l=28u b=1
Xr13 d8 VREFC 0 rhigh w=0.5u l=28u b=1
Xr14 VREFC d6 0 rhigh w=0.5u l=28u b=1
Xr15 d6 d5 0 rhigh w=0.5u l=28u b=1
Xr16 d5 d4 0 rhigh w=0.5u l=28u b=1
Xr17 d4 d3 0 rhigh w=0.5u l=28u b=1
Xr18 d3 d2 0 rhigh w=0.5u l=28u b=1
Xr19 d2 d1 0 rhigh w=0.5u l=28u b=1
Xr20 d1 0 0 rhigh w=0.5u l=28u b=1
Xcref VREFC 0 cap_cmim w=36u l=36u

* CONTROLS
* Hold ends at 0.5 us with pair A selected, as the flip-flop leaves it.
Vhold hold_s 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
Vsela sela_s 0 PWL(0 0 0.5u 0 0.501u {vdd})
Vselb selb_s 0 0
Vmode mode_s 0 {vdd}
Vmodeb modeb_s 0 0
Xbhold HOLD hold_s vdd 0 sg13g2_buf_1
Xbsela SELA sela_s vdd 0 sg13g2_buf_1
Xbselb SELB selb_s vdd 0 sg13g2_buf_1
Xbmode MODEI mode_s vdd 0 sg13g2_buf_1
Xbmodeb MODEIB modeb_s vdd 0 sg13g2_buf_1

* RAMPS
* Ramp A rises at 2.67 V/us, the performance-mode slope, from 1 us. Ramp B stays reset.
Vra ra_s 0 PWL(0 0 1u 0 1.3u 0.8)
Rra ra_s RAMPA 1k
Xca RAMPA 0 cap_cmim w=26u l=26u
Vrb rb_s 0 0
Rrb rb_s RAMPB 1k
Xcb RAMPB 0 cap_cmim w=26u l=26u

* DEVICE UNDER TEST AND LOAD
Xdut vdd 0 HOLD VBT MODEI MODEIB VREFC RAMPA RAMPB SELA SELB OUT vc_comp
Xload outb OUT vdd 0 sg13g2_inv_1
Cload outb 0 5f

.save v(RAMPA) v(VREFC) v(OUT) v(VBT)
.tran 0.2n 1.4u 0 0.5n

.control
run
let half = vddc / 2
meas tran cross when v(RAMPA)=v(VREFC) rise=1 from=1u
meas tran trip when v(OUT)=$&half rise=1 from=1u
meas tran vref find v(VREFC) at=0.99u
meas tran vbt find v(VBT) at=0.99u
let td = (trip - cross) * 1e9
let vrefc = vref * 1e3
echo "td_hi_ns = $&td"
echo "vrefc_mv = $&vrefc"
.endc
.end
