Design failures
===============

Each failure met during design is kept here with its cause and its fix. Figures are from the
schematic at the corner named, from the block benches or from the whole-circuit runs made while
the blocks were designed.

Current generator (vc_bias)
---------------------------

- **A PMOS-input OTA could not reach VBP at fast_hot.** VBP sits at 0.91 V there, above the output
  ceiling of a PMOS pair at VREF. The first circuit therefore used an NMOS-input OTA. Fix: the
  OTA now drives NG, the gate of an NMOS sink one VGS above VSS (0.25 to 0.38 V), and the sink
  draws the current of a diode-connected, cascoded PMOS reference whose gate is VBP.
- **BIASOK high at zero current** (first circuit, slow_cold, 10 us supply ramp with an EN-low
  pulse). The sense node's only pull toward "not OK" was a copy of Iref. Fix: FAULT, pulled up by
  a PMOS that needs no Iref and pulled down only while NG carries current and the supply check
  passes, resets the sense and holds SENB high.
- **Newton's operating point was unreliable.** With the start-up latch it failed at some corners
  and fell back to a pseudo-transient of 10 us, which left VREFC 26 mV low, and at fast_hot gmin
  stepping returned VREF at 16 mV. Nodesets made it worse. Fix: the bias bench takes every
  operating point from a 20 us pseudo-transient (``optran``) with 2 ns steps. With 10 ns or 20 ns
  steps it stopped with "timestep too small" at slow_cold or fast_hot, depending on the mode.
  Each operating point now costs about 80 s of CPU.
- **Iref overshot to 2.2 times its final value at slow_cold.** VBPC still sat near VDD while the
  preset sink pulled VBP down, so the cascodes pinched the reference and the copy until VBPC
  came down. Fix: VBPC is clamped one NMOS VGS above VSS while the preset runs.
- **The precharge put VREF at 0.334·VDD at slow_cold,** because its stacked 0.5 um switches were
  a large part of its upper leg. Fix: a string of 6 kohm units whose bottom switch has 7/13 of
  the top switch's resistance, so both drop out of the ratio. The units are 2 um by
  8 um, because rhigh draws a 5 % sheet mismatch per unit area. The string holds VREF at 0.3497
  to 0.3499·VDD at the three corners.
- **VREF fell 12 mV when the precharge ended,** from the charge of its tap switch and the VREFC
  bypass. Fix: minimum stacked tap switches with a dummy on VREF, and VREFC charged by its own
  switch from the string.
- **Tap leakage at fast_hot pulled the divider 0.1 % low,** mostly through the threshold switches
  of the sense and the precharge taps. Fix: minimum-width stacked switches.
- **The preset landed at 1.19 to 1.44 times the final current over the corners and crossings.**
  An rppd current from VDD into an NMOS diode goes as VDD less VGS, and VGS is largest at
  slow_cold, where VDD is lowest. Fix: the start-up resistor was re-centred, which gives 1.13 to
  1.38 times the final current at the three corners and the six crossings.
- **FAULT was low from 0.2 V of supply at fast_hot** on a 100 us ramp, because its single long
  pull-up was weaker than the hot leakage of the NMOS stack, and the sense then snapped at 0.5 V
  with "timestep too small". Fix: a stronger pull-up (two 0.15 um by 40 um PMOS in series). BIASOK still rises at
  about 0.52 V of supply at fast_hot, below the 0.62 V that vc_comp needs there, and below about
  0.5 V at slow_cold the logic floats with no device above threshold. A narrower, longer NMOS in
  the stack held FAULT until 0.66 V at fast_hot but made the 100 us ramp stop with "timestep too
  small", and was taken back. Both stay open.
- **Iref lags a 10 us supply ramp.** In ``startup_ramp`` VR was 4 to 5 % below its final value
  0.5 to 1.3 us after the supply reached 1.1 V at slow_cold, and still 8 % below 3 us after it
  reached 1.3 V at fast_hot. The cause is not found yet. The voice-detect run at fast_hot then
  stopped with "timestep too small" at node VDD 3.2 us after the ramp, while CLK was running.

- **The voice-detect current passed 9 uA once R was centred on the extracted ramps.** With four
  diode units (4/3 Iref) and R 4.5 % shorter, ``osc`` at tt gave 24.86 uA and 9.13 uA (a scratch
  copy of the project, ``signoff sim``). With R unchanged the current held (8.76 uA) but the
  frequency fell to 2.888 MHz, under the specification's 2.918 MHz. Fix: three diode units
  (Iref), which cost about 3 ° of phase margin (62.7 ° at tt in voice-detect mode), and R 5 %
  shorter.
  ``osc`` at tt then gave 24.63 uA and 8.82 uA, and 3.030 MHz and 0.7707 MHz.
- **The OTA has a systematic offset of -3.0 mV at tt and -4.8 mV at fast_hot,** because the NMOS
  mirror's diode side sits at 0.18 V and its output (NG) at 0.25 to 0.36 V. Longer mirror devices
  halved it and cost 8 ° of phase margin. It is kept, and it lowers Iref by 0.7 to 1 %.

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
  again, with EN still high. The same case runs at tt and fast_hot. The cause was the first
  current generator, which could sit at zero current with BIASOK high (R27). Fix: the present
  vc_bias, whose FAULT node reads zero current as not OK. ``startup_ramp`` now oscillates in both
  modes at tt and slow_cold. At fast_hot its voice-detect run stops in ngspice with "timestep too
  small" about 3 us after the ramp while CLK runs, so the row stays in ``signoff/pending``.
- **Start-up settles over about 10 us.** While the start-up runs, the precharge divider sets
  VREF to about 0.331·VDD instead of 0.35·VDD, because its switches add a few kohm to its upper
  leg. VREFC leaves start-up some 20 mV low and then recovers through its series rhigh, so the
  frequency creeps by about 1 % over the first 10 us. The settling rows still hold at 20 us.
  Fix: the present vc_bias counts its precharge switches in the string's ratio (see the current
  generator's notes above).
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

- **Frequency sigma of 1.07 % over 30 samples, against 1.0 %** (``osc_mc`` at tt on the extracted
  core, in the clean-clone run of ``.ci/run`` on commit 5865d16; 95 % interval 0.85 to 1.43 %).
  The first circuit gave 0.995 %. The per-block budget (``make mismatch-budget``, ended at 16 to
  17 samples a block, in ``doc/long_runs.rst``) gave vc_bias 0.71 %, vc_comp 0.48 %, vc_timing
  0.32 % and vc_tff 0.01 %. The operating point of vc_bias at tt (one ``op`` after a 6 us
  pseudo-transient in a scratch deck run with ngspice, with vc_timing and vc_comp as loads)
  explains the vc_bias share: the three units of the copy into R run at 0.365 uA each with gm/I
  of 13 per volt, so their 0.45 mV of threshold sigma (the kit's 2.2 mV·um over the square root
  of 3 by 2 um by 4 um) moves Iref by 0.59 %, and the OTA's offset, 0.78 mV from the pair and
  1.34 mV referred from its NMOS mirror load (both in weak inversion, gm 1.40 and 1.36 uS), adds
  0.37 % of the 0.42 V tap.

  - Second attempt, not kept: the copy into R at 4 by 8 um and the OTA load at 1 by 32 um, which
    by the same formula cut the vc_bias share to about 0.37 %. The load's gm fell to 0.85 uS
    against four times the gate area, which brought its mirror pole down to the loop's unity-gain
    frequency (0.30 MHz), and ``bias`` gave a phase margin of 43.4, 44.4 and 43.1 ° at tt,
    slow_cold and fast_hot, below the 45 ° limit. The frequency rose by 4.2 %, because in that
    operating point a 4 by 8 um device carried about 4 % less current than a 2 by 4 um unit at
    the same VBP.
  - Third attempt, kept: the copy into R alone at 4 by 8 um (the unit's W/L at four times its
    area), R lengthened from 18.52 to 19.29 um for the frequency, and the MIM on NG raised from 3
    to 4 pF for the copy's added gate capacitance on VBP. The same run with the MIM left at 3 pF
    gave 57.8 to 59.8 °, and with 4 pF it gives 64.5 to 66.3 ° (``bias`` at the three corners,
    schematic). ``osc_mc`` over the 30 sign-off samples on the extracted core then gave 0.863 %
    (95 % interval 0.69 to 1.16 %), run with ``signoff sim`` on a scratch copy of the committed
    cells, and the same in the clean-clone run of ``.ci/run`` on commit e3447e5. Over the first
    12 samples, which the two runs share, the sigma fell from 1.19 % to
    0.97 %, the factor that the budget predicts. The aim of 0.75 % is not reached: the OTA, the
    comparator pairs and the mirror outputs remain, and the last two are drawn.

- **Three whole-circuit runs stopped at fast_hot after the copy into R was enlarged.** Each
  bench was run with ``signoff sim`` at each corner on a scratch copy of the third attempt's
  cells. The 1.2 V, 27 C point of ``drift`` stopped with "timestep too small" at node VDD at
  11.96 us, in voice-detect mode, the voice-detect run of ``startup`` at 9.36 us, and the
  voice-detect run of ``disable`` at 5.91 us. Every other run went through. Fix: the ``drift``
  point runs with a 0.5 ns maximum step at every corner, since it is each corner's reference. Of
  three scratch runs of ``drift`` at fast_hot (0.5 ns; 0.5 ns with gmin at 100 pS; ``trtol=3`` at
  1 ns), each passed that point, the first was kept and ran to its end, and the other two were
  ended there. The voice-detect runs of ``startup`` and ``disable`` take 0.5 ns at fast_hot only,
  chosen in the deck from the supply that the first run ends at, and ran to their end there.

- **Whole-circuit runs with the present vc_bias stop in ngspice at single corners.** In the
  clean-clone run of ``.ci/run`` (commit 9f3dd37): ``modechg`` at fast_hot stopped with
  "timestep too small" at node VDD at 35.0 us; ``startup_ramp`` at fast_hot stopped at 13.3 us;
  the ``bias`` bench at slow_cold stopped in its 1 us ramp run (at 2.2 us) and its 100 us ramp
  run (at 82.6 us); ``stall`` at tt and slow_cold failed its operating point, which started from
  the forced stuck state with the bias running, because Newton's operating point of the present
  vc_bias fails (the ``bias`` bench takes its operating points from a pseudo-transient for the
  same reason), and at fast_hot CLK did not start stuck high; and ``jitter`` fell back to
  transient operating points in its bisection, so its fast_hot figure (4.8 %) is not trusted.
  ``disable`` at fast_hot found no whole CLK pulse after EN fell. The node that ngspice names
  says nothing about the cause (``doc/bench_options.rst``), and no faster setting ran every
  bench. Fixes, each run with ``signoff sim`` at all three corners on a scratch copy of the
  project with these benches and the committed cells (vc_comp and vc_timing extracted):

  - ``bias``: both supply-ramp runs take a 2 ns maximum step. It ran to its end at every corner:
    bias_pm 62.7, 63.0 and 63.3 ° and bias_start 0.70, 1.01 and 0.54 us (tt, slow_cold,
    fast_hot). A run now takes about 21 CPU minutes instead of 13.
  - ``stall``: the deck starts from the standby operating point (EN low) and holds the stuck
    state (Q = 1, ramp A at 0.8 V, OUT high, both watchdog timers at zero) through ideal
    switches from 0.1 us, while EN rises and the bias starts. They open at 2.5 us, and both
    figures count from there.
  - ``startup_ramp``: the voice-detect run takes a 0.5 ns maximum step, and the row is met at
    every corner.
  - ``disable`` at fast_hot was not a stop. The voice-detect period there is 1.06 us, CLK had
    stopped low 0.49 us before EN fell, and the window from 1 us before EN held no whole pulse.
    The window now starts at the second-last rise before EN falls where that is earlier, and the
    same run gives 49.87 %. ``tests/test_benches.py`` keeps the case.
  - ``modechg``: at a 0.5 ns maximum step it ran to its end at tt (49.78 %, 0.0009 %) and
    slow_cold (49.44 %, 0.0011 %), but at fast_hot it stopped again, at 43.07 us. Three runs at
    fast_hot were started side by side: ``trtol=1``, a 0.25 ns step, and gmin raised from 1 pS
    to 100 pS. The last ran to its end (49.82 %, 0.0003 %) in 38 CPU minutes, and the other
    two were ended unfinished after about 45 CPU minutes. The deck now sets gmin to 100 pS at
    the one corner at 1.3 V (fast_hot) and to its default of 1 pS elsewhere, which are the
    settings of the three runs above.

  The clean-clone run of ``.ci/run`` on commit 5865d16 (``doc/bench_times.rst``) gave the same
  figures for all five benches at every corner, and caught the fault ``compensation``.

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
- **Half of each dummy tie's TopVia1 lay outside TopMetal1 (TV1.d)** in vc_timing, at the four
  ends of the capacitor rows. The TopMetal1 strap started at the via's centre. The kit's deck
  checks the enclosure only on via edges that lie inside TopMetal1, so it reported nothing, and
  neither did ``signoff``. Fix: the strap runs 0.63 um past the via's centre, so TopMetal1
  encloses the whole via by 0.42 um. The kit's maximal deck (density aside) and a hand-run check
  that each cut lies wholly inside both its metals find nothing in either block, and the
  extracted netlist's capacitances move by under 0.001 % (``signoff run signoff/vc_timing.toml
  --only drawn`` on commit 189a4a7 against its parent). No check in CI finds a TopVia1 partly
  outside TopMetal1.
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
  Fix: R is 5 % shorter (380 kohm), and the start-up resistor and the cascode bias resistor
  with it. ``osc`` at tt then gave 3.030 MHz and 0.7707 MHz (a scratch copy of the project at
  this change, ``signoff sim``).

Benches and sign-off time
-------------------------

- **The jitter estimate had no figure at slow_cold.** Its trip point came from 25 operating
  points, and each fell back to ngspice's transient operating point on vc_bias's start-up latch,
  so the figures at tt and fast_hot were not trusted either, and the bench took 45 CPU minutes a
  sign-off. Fix: one 5 us pseudo-transient settles the blocks, and a second vc_comp fed from the
  settled VBT and VREFC gives the trip point from one DC sweep, with no fallback. The bench now
  prints 0.101, 0.107 and 0.095 % (tt, slow_cold, fast_hot) in under a CPU minute a run, with
  vc_comp and vc_timing extracted, in both clean-clone runs of ``.ci/run`` (commits bd2104d and
  980ce4f, ``doc/bench_options.rst``).
- **The bias bench spent most of its time in one pseudo-transient.** ngspice repeats the
  ``optran`` transient before every analysis that needs an operating point, so the 20 us one ran
  eight times a run. Fix: 5 us, the shortest that settles the loop at every corner, and the
  EN-low pulses moved to ``bias_ramp``. A run costs about 0.36 of what it did (``signoff sim``
  at each corner on commit 6b7f5dd, extracted core, against the landed bench on the same loaded
  machine).
- **The 60 us start-up record stopped at fast_hot.** The performance-mode run, at a 1 ns maximum
  step, stopped with "timestep too small" at 47.5 us (``make settle60`` on commit 6b7f5dd,
  extracted core), past the 23.5 us that ``startup`` runs
  there at 1 ns. Fix: both runs of ``benches/long/settle60.sp`` take 0.5 ns at fast_hot, as the
  voice-detect runs of ``startup`` and ``disable`` do.
- **"Timestep too small" in ``modechg`` at fast_hot with a 1 ns step.** The run stopped at
  21.13 us with gmin at 100 pS and at 36.88 us with the default gmin, both at node VDD and at the
  same edge, the end of an OUT pulse in voice-detect mode. OUT falls slowly there (0.19 V/ns at
  0.6 V), so the step had grown to 0.86 ns when clock_n, the output of vc_tff's clock input
  inverter, began to rise. clock_n rose at up to 2.5 V/ns, so clock_n, clock and the phase NORs
  switched within one step, and its first Newton iteration failed (scratch runs of ``modechg``
  on commit 6b7f5dd, extracted core). A 20 fF MIM on the master
  latch moved the stop to 51.11 us, at the same edge in performance mode. A 10 or 20 fF MIM on
  clock_n ran through, but it also slowed clock_n's fall on OUT's rise, which sets the frequency,
  and lowered f_hi at tt by 0.17 and 0.29 %. Fix: the clock input's pull-up is 0.3 um by 1.6 um
  instead of 0.6 um by 0.8 um, so clock_n rises at no more than 1.3 V/ns. ``modechg`` now runs at
  1 ns with the default gmin at every corner, in 588 s of CPU at fast_hot against 758 s at
  0.5 ns on the same loaded machine, with 50.039 % and 0.00063 %. ``osc`` at tt moved by
  +0.012 % (f_hi) and +0.021 % (f_lo), with the duty cycles unchanged, and the ``tff`` rows hold
  at every corner (``signoff sim`` on scratch copies of commit 6b7f5dd with the changed vc_tff,
  vc_comp and vc_timing extracted). The clean-clone runs of ``.ci/run`` on commits bd2104d and
  980ce4f gave ``modechg`` at 1 ns the same 50.039 % and 0.00063 % at fast_hot. The other runs
  at 0.5 ns (the voice-detect
  runs of ``startup`` and ``disable`` at fast_hot, the 1.2 V, 27 C and 1.3 V, -20 C points of
  ``drift``, ``settle60`` at
  fast_hot) keep their step, since each was cured that way before this change.

Model and control logic
-----------------------

- **The model's first ramp bench ran fast.** It released hold 1.5 us after EN and measured 0.9 us
  of periods, and gave half periods of 141 to 160 ns at tt against 164 ns in the whole circuit,
  because the reference current starts about 30 % high and trims down over about 3 us, and
  VREFC's mean still moves with the comparator's kickback. Fix: the ramp bench keeps time with
  the whole-circuit run, and both take their figures over the same window from 3 us after EN
  (``doc/model.rst``).
- **The model bench failed at fast_hot.** The threshold measurement forced each pair's ramp from
  about 4 mV below its trip point there, and OUT never fell before the sweep. Fix: the sweep
  starts 65 mV below VREFC (commit f614dd9).
- **vc_ctrl in every whole-circuit bench cost 40 % more CPU time.** The d_cosim bridges add time
  points at every CLK edge: the ``osc`` deck of commit a68a4e0 at tt, cut to 5 us and run
  directly in ngspice with vc_comp and vc_timing extracted, took 16,330 time points and 312 s of
  CPU with the logic, against 10,873 and 220 s without it, run side by side. Bridge delays of 1 ps in
  place of 10 and 100 ps left the count of time points unchanged. Fix: only ``modechg`` runs the
  logic, as the plan has it, and the other benches take a pin view with the same input buffers and READY low.
- **``modechg`` was too short for READY's count in voice-detect mode.** 20 cycles after the last
  change down at 9.5 us end at about 41 us at slow_cold, past the change back up at 37 us. Fix:
  that change moved to 45 us and the run to 67 us, so the change back up is still followed for
  22 us.
- **``osc`` stopped at 1.2 V and 55 C at tt.** In ``make freq-temp`` on commit 07971eb the run
  stopped with "timestep too small" at 7.71 us, in voice-detect mode, at the 1 ns maximum step.
  The same deck at 0.5 ns, run directly in ngspice, reached its end with 3.00583 and 0.76557 MHz,
  on the curves. That point is not a sign-off corner, so ``osc`` keeps 1 ns, and the point stays
  a gap in ``doc/freq_temp.png``.
- **vc_ctrl would take the IP over its supply-current limits.** Its synthesised netlist has 14
  flip-flops on CLK. Its synthesised netlist of commit 7c6859f's RTL, simulated as kit cells at tt
  in a bench outside the sign-off, drew 1.02 uA while counting and 0.71 uA after READY at
  3.072 MHz (0.26 and 0.18 uA at 768 kHz), against the 0.39 uA and 0.23 uA that 25 uA and 9 uA
  leave above ``osc``'s 24.61 and 8.77 uA (the clean-clone run of ``.ci/run`` on commit a4abb12,
  extracted core). About 70 nA a flip-flop comes from its clock pin
  alone. The plan's current budget has no line for the logic, and ``osc`` runs it as a pin view.
  Fix: not landed. The way out is to stop the clock of every register but the MODEI synchroniser
  once it has nothing to do. ``ctrl_current`` stays in ``signoff/pending`` until a bench of
  vc_ctrl's current as kit cells shows it held.
