Design failures
===============

Each failure met during design is kept here with its cause and its fix. Figures are from the
schematic at the corner named, from the block benches or from the whole-circuit runs made while
the blocks were designed.

Current generator (vc_bias)
---------------------------

- **A PMOS-input OTA could not reach VBP at fast_hot.** VBP sits at 0.91 V at fast_hot, while a
  PMOS pair with its gates at VREF (0.455 V) keeps saturated only up to about VREF + VT. Raising
  the common mode or moving the pair into strong inversion either failed the headroom at
  slow_cold or gave 8 mV of systematic offset (2 % of Iref). Fix: an NMOS-input OTA whose PMOS
  loads run at the current density of a mirror unit, so the pair sees equal drain voltages (0.3 mV
  offset at tt). This departs from the PMOS-input OTA that the specification names, and stays
  open in ``signoff/pending``.
- **VBT carried 2.5 times Iref.** The NMOS mirror input was 1 um wide against a 12 um output, and
  the narrow device has a higher VT. Fix: the same finger width on both sides.
- **BIASOK stayed high after a 10 ns EN drop with no current flowing.** Charge left on the sense
  tail lifted SEN after the reset. Fix: the tail node is reset in hold as well.
- **The sense tripped before Iref was real, then Iref overshot.** VBPC was still at VDD, so the
  cascodes pinched Iref while VBP was pulled far down. Fix: VBPC is clamped one NMOS VGS above VSS
  during the preset, and a 0.6 pF MIM lets it recover from below.
- **VREFC dragged VREF down for about 5 us after BIASOK rose.** The half-charged 2 pF decap pulled
  the tap through the series resistor. Fix: a second 13 to 7 divider of low resistance drives VREF
  and VREFC while the start-up is active.
- **Off-state leakage moved VREFC at fast_hot** by 3 to 27 mV. Long lv NMOS leak more than short
  ones when hot (about 7.7 nA against 0.9 nA a micron). Fix: short stacked NMOS and stacked
  0.5 um PMOS switches.
- **The preset pull-down leaked into VBP when hot.** Fix: a short series switch.

Timing and comparator (vc_timing, vc_comp)
------------------------------------------

- **Comparator delay of 36 ns and 84 ns without a first-stage clamp,** because X had to slew 0.2
  to 0.3 V after the crossing. Fix: a replica-biased NMOS follower holds X just below the second
  stage's trip until the crossing.
- **Clamp bias.** Too strong, it stuck tripped or gave an early trip of 17 mV that moved 11 mV
  over temperature. Too weak, the delay was 10 ns and 29 ns. Fix: the replica stack at twice the
  second stage's size, fed 0.3 Iref in voice-detect and 1.6 Iref in performance mode.
- **A ramp kick of 3.5 to 5 mV at each hand-over.** With the steering switches at the tail drains,
  the off drains charged to VDD and dumped into the new pair. Fix: switches at the tail sources,
  and the pair length cut from 1 um to 0.35 um.
- **A false OUT pulse 10 ns after hold, and a 5 to 9 mV ramp kick.** The clamp lifted X while the
  load mirror carried no current. Fix: pair B's tail stays on during hold.
- **Idle-pair leakage of 17 nA at fast_hot (1.2 % of the stage current).** Off-switch leakage ran
  through the idle pair into the shared load. Fix: small NMOS shunts on the off tail sources
  (0.17 nA after).
- **Reset switch start voltage against leakage.** A 2 um switch gave -2.2 mV at fast_hot and 2.1 nA
  of leakage, a 1 um switch +3.1 mV. Longer or stacked switches leaked or injected more. The
  1.4 um switch is kept, and its 1.36 nA at fast_hot misses the 0.7 nA budget.
- **Voice-detect charging current read 14 % low in the first comparator bench.** A mode change
  kicks VBP and VBPC for about 2 us. Fix: one transient per mode in the bench.

Flip-flop (vc_tff)
------------------

- **The flip-flop never toggled.** An internal node named ``clk`` was the CLK port, because ngspice
  ignores case. Fix: internal clock nodes renamed.
- **Schmitt triggers on OUT and on the watchdog ramp stopped ngspice** with a too small timestep
  when they snapped. Fix: plain long-channel inverters, and a second RC timer in place of the
  watchdog's hysteresis.
- **Each OUT edge cost the whole-circuit transient 60 to 130 steps of a few ps.** At tt the
  phase generator's delay chains, the clocked feedback inverters and the mode register's own
  enable gate switched one after another at about 30 V/ns on every OUT edge, and ngspice took
  about ten steps for each. Fix: cross-coupled NOR phases without delay chains, long keepers in
  place of clocked feedback, a second transmission gate that opens the mode master in hold, SELA
  and CLK taken from qb and RSTA, and a hold timer driven by HOLD that empties the watchdog ramp
  through one NMOS. The cell went from 113 to 81 devices.
- **With 1 um keepers the flip-flop never toggled at slow_cold.** The slave's transmission gate
  has little overdrive at 1.1 V and -20 C, and the keeper held the slave node at 0.37 V against
  it. Fix: 4 um keepers. The slave then passes 0.8 V within 0.3 ns of ph2.

Whole circuit
-------------

- **"Timestep too small" at node VDD.** The whole circuit stopped 0.15 to 1.5 us after EN, at the
  bias sense's hysteretic snap, at the hold release and at the comparator's first trip. Tightening
  the timestep control (``chgtol``) or an ideal supply made it run. The sense's regenerative nodes
  now carry 20 fF MIMs so that their snap takes several steps.
- **The oscillator stops for good after a slow start at slow_cold.** In ``startup``, with a 10 us
  supply ramp, EN high and a 100 ns EN-low pulse at 5 us, CLK rises once at about 0.6 V of supply,
  stays high while the supply climbs, falls near 0.99 V (the watchdog's hold) and never starts
  again, with EN still high. The same case runs at tt and fast_hot. The cause is not found yet;
  the deck saves only CLK, EN, MODE and the supply. The miss stays as the row ``startup_ramp``
  in ``signoff/pending``.
- **Start-up settles over about 10 us.** While the start-up runs, the precharge divider sets
  VREF to about 0.331·VDD instead of 0.35·VDD, because its switches add a few kohm to its upper
  leg. VREFC leaves start-up some 20 mV low and then recovers through its series rhigh, so the
  frequency creeps by about 1 % over the first 10 us. The settling rows still hold at 20 us.
- **The sign-off takes 78 minutes on 8 cores,** against an aim of 30. A whole-circuit transient
  runs at about 25 s a simulated microsecond, because the PSP model costs about 6 us for each
  transistor at each Newton iteration and the step is held to 1 ns. Windows were shortened
  (osc from 34 to 23 us, drift runs from 27 to 15 us, mode changes merged into two long runs),
  which is as far as the 20 us settling rows allow. Fewer transistors in vc_tff and vc_comp,
  and a start-up that settles in a few microseconds, are the next steps.
- **Pulses of 40.4 % of the performance period after each change to performance mode**
  (``modechg`` at fast_hot, row ``mode_min_pulse``). The shortest pulse is the first half period
  after MODEI rises, in every change from voice-detect to performance mode, and the next four run
  41, 43, 46 and 49 %. Disables gave nothing shorter than 50 %. When MODEI rises, the six
  performance cascodes of each ramp have their gate GA (GB) tied from VDD to VBPC at once. Their
  mirror units leave triode at zero drain voltage, and their channel charge pulls VBP down by
  26 mV, while the charge on GA lifts VBPC by 63 mV. The charging current runs about 24 % high in
  the first half period and recovers with the bias loop over about 0.6 us. With an rhigh of
  about 4.3 Mohm (w=0.5u l=100u b=14) between each mode transmission gate and GA (GB) in a
  scratch copy of vc_timing, the whole ``modechg`` bench at fast_hot gave 46.5 % and a settling of
  0.0007 %. The first half period after the change then runs long (134 %), and the dip that
  remains is about 15 mV on VBP. Fix: the resistor is now in vc_timing (XGRA, XGRB) and drawn
  beside the columns of its layout. With vc_timing and vc_comp taken from their extracted
  layout, ``signoff sim`` of ``modechg`` at tt gave 49.3 % and a settling of 0.0025 %. At
  fast_hot the same run stopped with "timestep too small" at node VDD at 14.09 us, in
  voice-detect mode after the fifth change. Up to there it held two of the three changes to
  performance mode, and its shortest pulse was 47.7 %, the fourth whole half period after the
  change at 5.31 us (the first three ran 140, 65 and 50 %). A scratch copy of the bench with a
  0.5 ns maximum step ran 21 CPU minutes at fast_hot without a stop and was ended before it
  finished, so the whole fast_hot bench is still to be run to its end.
- **Relaxed step control stops at regenerative edges.** Without ``chgtol=1e-16``, or with a
  maximum step of 5 or 10 ns, osc_mc at tt stopped with "timestep too small" at node VDD at the
  first comparator trips (0.45 to 1.06 us) or at the bias sense's snap (0.36 us), with either
  flip-flop. Every stop came in the step in which OUT or SEN starts to switch while the step is
  at its maximum. The ``drift`` point at 1.3 V and -20 C at slow_cold stopped the same way at the
  first comparator trip with the present vc_tff (0.32 us after EN) and at a later one with the
  first (0.88 us). Fix: that point alone runs with a 0.5 ns maximum step, and ``drift`` at
  slow_cold then gave 1.47 % (performance) and 1.19 % (voice-detect).

Layout (vc_comp, vc_timing)
---------------------------

Figures in this section are from ``signoff sim`` at tt, on the extracted layout (capacitance
only) unless the schematic is named. The delay and ramp figures come from the block benches
``benches/vc_comp_delay.sp`` and ``benches/vc_timing_ramp.sp``.

- **Every source and drain of vc_comp shorted to VDD in the first LVS.** The kit's MOS PCell
  draws two Metal1 boxes over each contact column, so each strip was listed twice and the
  source and drain of a one-finger device landed on the same strip. Fix: strips are taken once
  by position, and a device whose strip count is not ng + 1 stops the script.
- **Gate contacts outside the poly bar (Cnt.g) on the two-finger 0.13 um switches.** The bar
  ran from the first gate's left edge, while the contact sat on that gate's centre. Fix: the bar
  always spans the contact with its enclosure.
- **Minimum-area misses (M2.d, M3.d)** on a column with a single junction and on a track whose
  only terminal sat on its column. Fix: both get a minimum length.
- **RAMPA carried 68 fF of wiring, 24 fF of it to RAMPB,** in the first vc_timing extraction.
  The two ramp tracks were neighbours along the 95 um mirror row, and their columns were
  adjacent. Fix: the ramp tracks sit at opposite ends of each channel with two empty tracks
  beside them, the VSS column runs between the ramp columns, and the A and B buses keep 4 to
  5 um from the other ramp's plates. Two 18.37 um units a ramp, in place of four 12.97 um ones,
  cut the plate edge. The ramps now carry 39 fF (A) and 36 fF (B), 4.2 fF of it between them,
  most of that in the capacitor array.
- **Comparator delay of 9.7 ns against 5.6 ns on the schematic** (vc_comp bench, performance
  mode, with an early bias). Every net ran on a track to a column at the right edge, so X, Y
  and Z carried 60 to 70 fF each. Fix: each signal net is joined by a Metal4 column placed
  among its own devices, and the rows follow the signal path (tails, quad, load and second
  stage, second-stage load), and X and Y keep an empty track from their neighbours. X, Y and Z
  now carry 24 to 27 fF and the delay is 7.3 ns against 6.0 ns on the schematic.
- **The whole circuit runs 4.7 % slow on the extracted core.** ``osc_mc`` at tt (nominal
  sample) gives 2.939 MHz with vc_comp and vc_timing extracted, against 3.084 MHz with both as
  schematics, 0.7 % above the specification's lower limit. The ramp capacitance grows by
  about 3.1 % (ramp bench, 1.122 pF against 1.088 pF), RAMPA gains 7.5 fF more in vc_comp, and
  the comparator delay grows by about 1.3 ns. The rppd resistor that sets Iref in vc_bias was
  centred on the schematic's ramp capacitance and has to be centred again on the extracted one.
