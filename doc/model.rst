Real-number model
=================

``model/vitalclock.sv`` is a real-number SystemVerilog model of vitalclock for logic benches. It
runs in Icarus (``iverilog -g2012``) and is event driven. Each ramp is a straight line between
events, and the comparator's trip time is solved from the ramp's slope rather than found by time
steps, so the model keeps picosecond timing over long runs. Its parameters are block figures
that the ``model`` bench measures at each corner, and the same bench checks the model's frequency
against the whole circuit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``en``
     - input
     - enable, as EN of vc_top
   * - ``mode``
     - input
     - 1 for performance mode, 0 for voice-detect mode
   * - ``clk``
     - output
     - CLK, which is Q of the toggle flip-flop
   * - ``hold``
     - output
     - HOLD, high while ENI or BIASOK is low
   * - ``modei``
     - output
     - MODEI, MODE re-timed on OUT's fall
   * - ``out``
     - output
     - OUT, the comparator's output

The real variables ``ramp_a`` and ``ramp_b`` hold the ramp voltages (V) for probing. They are
brought up to date every ``T_PROBE`` (1 ns), and at every event. ``T_PROBE = 0`` leaves only the
updates at events, which long runs use.

Equations
---------

Ramp X (A or B) is released at t_r in mode m and rises as

    v_X(t) = V0_X,m + (Ichg_X,m / Ceff_X,m) · (t − t_r)

The selected pair trips when v_X reaches VREFC_m + Vth_X,m, and OUT rises TD_X,m later. The toggle
flip-flop switches TREL_Y,m after OUT's rise, which resets ramp X to 0 V and releases ramp Y. OUT
falls TFALL_Y,m after this hand-over. Each half period and the frequency are therefore

    T_X,m = (VREFC_m + Vth_X,m − V0_X,m) · Ceff_X,m / Ichg_X,m + TD_X,m + TREL_Y,m

    f_m = 1 / (T_A,m + T_B,m)

MODEI takes the value that MODE has at OUT's fall, T_MODEI later. A ramp that is charging at that
moment goes on from its present voltage at the new mode's slope, and the pair's threshold and
delay are those of the mode in force at its trip.

Hold follows vc_tff. ENI is EN or Q, so a disable waits for Q's next fall. BIASOK rises T_START
after ENI rises and falls with ENI. HOLD is high while ENI or BIASOK is low, and in hold Q is 0,
both ramps are at 0 V, OUT is low and MODEI follows MODE. When hold ends, Q = 0 selects pair B,
and ramp B is released at once.

Parameters
----------

Every figure below is per ramp or pair (A, B) and per mode (HI, LO), as in ``TD_A_HI``. The
defaults are the figures of the ``model`` bench at tt on commit f614dd9.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Source
     - Default
   * - ``ICHG``
     - uA
     - charging current, half of vc_timing's supply current from 20 ns after the release to the
       crossing
     - ``model_ramp.sp``
     - 2.903, 2.907 (HI); 0.7251, 0.7256 (LO)
   * - ``CEFF``
     - pF
     - effective capacitance, set so that the straight ramp reaches VREFC + Vth at the mean
       measured time
     - ``model_ramp.sp``
     - 1.081, 1.078 (HI); 1.077, 1.075 (LO)
   * - ``V0``
     - V
     - start voltage, a straight-line fit 10 to 40 ns after the release taken back to RST at half
       supply
     - ``model_ramp.sp``
     - 1.77, −2.04 mV (HI); −0.57, −2.78 mV (LO)
   * - ``VREFC``
     - V
     - mean VREFC over the measured periods (one per mode)
     - ``model_ramp.sp``
     - 421.11 mV (HI); 421.07 mV (LO)
   * - ``VTH``
     - V
     - trip point above VREFC, on the pair's own ramp forced through VREFC at 133 mV/us
     - ``model_ramp.sp``
     - −13.93, −13.95 mV (HI); −4.72, −4.77 mV (LO)
   * - ``TD``
     - ns
     - from the ramp's crossing of VREFC + Vth to OUT at half supply
     - ``model_ramp.sp``
     - 12.60, 12.44 (HI); 29.10, 28.60 (LO)
   * - ``TFALL``
     - ns
     - from the release that hands over to the pair to OUT's fall at half supply
     - ``model_ramp.sp``
     - 6.45, 7.86 (HI); 7.80, 10.13 (LO)
   * - ``TREL``
     - ns
     - from OUT's rise to the release of the ramp (RST at half supply)
     - ``model_tff.sp``
     - 1.523, 1.554 (HI); 1.442, 1.485 (LO)
   * - ``T_MODEI``
     - ns
     - from OUT's fall to MODEI at half supply, mean of both directions
     - ``model_tff.sp``
     - 2.515
   * - ``T_START``
     - ns
     - from ENI's rise to BIASOK's
     - ``model_ramp.sp``
     - 928.7

``VDD`` (1.2 V) only caps the ramps.

Block benches
-------------

The ``model`` bench (``python3 -m model bench``) lists vc_bias, vc_timing, vc_comp and vc_tff,
and includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in three decks, so vc_comp and vc_timing
are simulated from their extracted layouts. The script in ``model/`` measures the figures from
the decks' waveforms, runs the model in Icarus with them (``model/frequency_tb.sv``), and exits
non-zero when a simulation, a measurement or the model fails.

- ``benches/model_ramp.sp`` runs vc_bias, vc_timing and vc_comp with the wire loads of vc_top, in
  one run for each mode. BIASOK ends hold, and OUT then clocks an ideal toggle (XSPICE gates)
  whose outputs drive copies of vc_tff's steering, reset and CLK drivers. OUT carries a copy of
  vc_tff's clock input. Every ramp is thus released right after the other pair's trip, as in the
  top. After the periods each pair in turn takes its ramp, which is forced from 65 mV below VREFC
  to 15 mV above it, for the threshold.
- ``benches/model_tff.sp`` runs vc_tff with vc_timing and vc_comp as its loads (their tails and
  mirrors off) and the harness's CLK load. OUT is a source with the edges and high time that the
  ramp bench measured on the comparator's output. Two pulses give TREL for each ramp, and a third
  after a change of MODE gives T_MODEI.
- ``benches/model_osc.sp`` is the whole circuit on the harness, like ``osc``, with one run for
  each mode from EN at 10 ns (4.5 us in performance mode, 7.8 us in voice-detect mode). The
  frequency is the mean over the whole CLK periods from 3 us after EN to the end, measured with
  ``meas/waveform.py``.

The whole circuit runs beside the block benches, so the bench takes two cores.

The ramp bench keeps time with the whole-circuit bench, and its figures are means over the
periods in the same window, from the first release of ramp A 3 us after ENI. This is needed
because neither side is settled within the budget. The reference current starts from a preset
about 30 % high and trims down over about 3 us, so the first periods after EN are up to 22 %
short (259 ns against 331 ns at tt). VREFC is filtered through 1.1 Mohm into 2 pF, and its mean
still moves by about 0.1 mV per period at 4 us with the comparator's kickback. Timed alike, the
two sides stay within 0.3 ns of each other and agree within 0.05 ns (performance mode) and
0.09 ns (voice-detect mode) on every half period from the first, at tt. An early version of the
ramp bench, with hold released at 1.5 us and 0.9 us of periods, gave half periods of 141 to
160 ns at tt, against 164 ns in the whole circuit.

The threshold is not a static trip point, because the comparator lags even the forced ramp. In
voice-detect mode it was 2.6 mV higher at 133 mV/us than at 80 mV/us at tt, and 1.6 mV higher
than at 100 mV/us at fast_hot (in a shorter run). TD is measured from the same level, so T_X,m
holds whatever the sweep rate, and a slower sweep would only cost more simulation. The forcing
must start well below the trip point. At fast_hot, with the sweep starting about 4 mV below it,
OUT never fell and the bench failed.

Agreement with the whole circuit
--------------------------------

The transistor side is the whole circuit with vc_comp and vc_timing extracted from their layouts
(capacitance only) and vc_bias and vc_tff from their schematics. The runs were made with
``signoff sim signoff/vitalclock.toml model --corner CORNER -j 2 --out build/scratch/m``, on
commit f614dd9 at tt and slow_cold and on 63e2ca3 at fast_hot (63e2ca3 only changes the model's
defaults, which the bench overrides), while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Performance, model (MHz)
     - Performance, transistors (MHz)
     - Error (%)
     - Voice-detect, model (MHz)
     - Voice-detect, transistors (MHz)
     - Error (%)
     - CPU (s)
     - Wall (s)
   * - tt
     - 3.02191
     - 3.02271
     - 0.027
     - 0.768595
     - 0.768663
     - 0.009
     - 318
     - 178
   * - slow_cold
     - 2.48003
     - 2.48096
     - 0.037
     - 0.632329
     - 0.632416
     - 0.014
     - 274
     - 150
   * - fast_hot
     - 3.71928
     - 3.72018
     - 0.024
     - 0.952680
     - 0.952723
     - 0.004
     - 345
     - 192

The CPU and wall times are those of ``signoff sim`` as a whole, which includes the extraction of
the two layouts. At tt the ramp bench took 151 s of CPU, the flip-flop bench 22 s, the whole
circuit 142 s and the model well under a second, so a run costs about 5.3 CPU-minutes there. A
repeat at tt on commit 71ce8db, on a busier machine, gave the same figures in 359 s of CPU and
201 s of wall time.

The model runs slightly slow in both modes at every corner. At tt its period is 0.09 ns longer
than the transistors' in performance mode and 0.12 ns longer in voice-detect mode.
``model_tff.sp`` gives TREL 0.017 to 0.026 ns longer than the whole circuit's (1.500 and
1.527 ns in performance mode, 1.424 and 1.468 ns in voice-detect mode), which accounts for
0.05 ns and 0.035 ns of a period.

Long records
------------

These runs are outside CI. Each has a make target.

Wander over supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-wander`` runs the bench ``model_blocks`` of ``benches/long/model.toml``, which is the
``model`` bench without the whole circuit (``python3 -m model blocks``). It runs at the three
corners, at 1.2 V and 27 C and at the four extremes of 1.1 to 1.3 V and -20 to 85 C, and
``python3 -m model wander`` writes the table below. Each change is against the same corner's
1.2 V, 27 C value. As in the sign-off, vc_comp and vc_timing are simulated from their extracted
layouts. The 15 runs were made on commit 932ca9c and took 25 minutes of wall time and 46 minutes
of CPU with ``-j 2``. Every run completed. The points slow_cold at 1.1 V, -20 C and
fast_hot at 1.3 V, 85 C are the corners themselves and repeat the frequencies of the agreement
table exactly.

.. list-table:: Model frequency at the extremes of supply and temperature
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Performance (MHz)
     - Change (%)
     - Voice-detect (MHz)
     - Change (%)
   * - tt
     - 1.1
     - -20
     - 3.02393
     - +0.07
     - 0.769760
     - +0.15
   * - tt
     - 1.1
     - 85
     - 2.97912
     - -1.42
     - 0.756762
     - -1.54
   * - tt
     - 1.2
     - 27
     - 3.02191
     - +0.00
     - 0.768595
     - +0.00
   * - tt
     - 1.3
     - -20
     - 3.06884
     - +1.55
     - 0.778215
     - +1.25
   * - tt
     - 1.3
     - 85
     - 3.00532
     - -0.55
     - 0.765061
     - -0.46
   * - slow_cold
     - 1.1
     - -20
     - 2.48003
     - -0.30
     - 0.632329
     - +0.08
   * - slow_cold
     - 1.1
     - 85
     - 2.47690
     - -0.43
     - 0.624946
     - -1.08
   * - slow_cold
     - 1.2
     - 27
     - 2.48754
     - +0.00
     - 0.631797
     - +0.00
   * - slow_cold
     - 1.3
     - -20
     - 2.52453
     - +1.49
     - 0.640404
     - +1.36
   * - slow_cold
     - 1.3
     - 85
     - 2.48798
     - +0.02
     - 0.630515
     - -0.20
   * - fast_hot
     - 1.1
     - -20
     - 3.77003
     - +0.24
     - 0.959245
     - +0.30
   * - fast_hot
     - 1.1
     - 85
     - 3.67276
     - -2.35
     - 0.943548
     - -1.34
   * - fast_hot
     - 1.2
     - 27
     - 3.76100
     - +0.00
     - 0.956393
     - +0.00
   * - fast_hot
     - 1.3
     - -20
     - 3.81570
     - +1.45
     - 0.968084
     - +1.22
   * - fast_hot
     - 1.3
     - 85
     - 3.71928
     - -1.11
     - 0.952680
     - -0.39

The largest changes are -2.35 % in performance mode at fast_hot, 1.1 V, 85 C, and +1.55 % at tt,
1.3 V, -20 C. The transistors' ``drift`` bench gave 1.54 %, 1.49 % and 2.31 % in performance mode
and 1.57 %, 1.63 % and 1.32 % in voice-detect mode at tt, slow_cold and fast_hot in the
clean-clone run of bd2104d. The model's worst changes are 1.55 %, 1.49 % and 2.35 %, and 1.54 %,
1.36 % and 1.34 %. The one large difference is slow_cold in voice-detect mode. The drift bench
measures that mode 3 us after a change from performance mode, while the model's figures come
from a run that starts in voice-detect mode, so the two need not agree there.

Mode changes and enables at random phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-modes`` runs ``model/modes_tb.sv`` on the model with its typical defaults
(``python3 -m model modes``). With the seed fixed at 1, it makes 14,000 events at random times,
each 5 to 8 us after the last. Three in four are mode changes, and the others take EN low for 0 to
2 us. The bench first measures the steady period of each mode. For each event it records the time
to the rising CLK edge after which every period is within 0.1 % of the new mode's, and it fails
if two such periods do not come before the next event. The run on commit 932ca9c took 69 s of
CPU.

.. list-table:: Random mode changes and enables on the model
   :header-rows: 1

   * - Figure
     - Value
   * - Mode changes
     - 10,481
   * - EN toggles
     - 3,519
   * - Steady period, performance and voice-detect mode
     - 330.905 ns, 1301.11 ns
   * - Shortest CLK high or low time
     - 49.92 % of the performance-mode period
   * - Worst settling after a mode change
     - 1.43 us
   * - Worst settling after EN rises (restart included)
     - 1.58 us
   * - Worst period 2 us or more after an event
     - within 0.0003 % of its mode's
   * - Events that did not settle
     - 0

The shortest pulse is the shorter of the two performance-mode half periods, so no mode change
or disable cuts a pulse in the model. A mode change settles within the period after MODEI
moves. The settling after EN is the start time (0.93 us) and the first half period. These
figures cover the logic of hold and of the MODE register only. The circuit's analog settling
after EN and after a mode change is not in the model, and ``modechg`` and ``startup`` hold it.

The planted fault mirror_unit
-----------------------------

The fault ``mirror_unit`` (``tests/faults/mirror_unit.patch``) drops the last performance-mode
unit from both mirror outputs of vc_timing, in the schematic and in the layout script. We ran the
``model`` bench at tt on a copy of commit 04c3be9 with the patch applied and the layouts redrawn
(``signoff sim signoff/vitalclock.toml model --corner tt -j 2``, 287 s of CPU), beside the same
bench on the unpatched commit. The model follows the circuit, and its error stays as small.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Without the fault
     - With the fault
     - Change
   * - ICHG_A_HI, ICHG_B_HI (uA)
     - 2.9029, 2.9068
     - 2.5418, 2.5447
     - -12.4 %
   * - ICHG_A_LO (uA)
     - 0.72512
     - 0.72564
     - +0.07 %
   * - Performance mode, model (MHz)
     - 3.0219
     - 2.6710
     - -11.6 %
   * - Performance mode, transistors (MHz)
     - 3.0227
     - 2.6716
     - -11.6 %
   * - Voice-detect mode, model (MHz)
     - 0.76860
     - 0.77015
     - +0.20 %
   * - err_hi_pct, err_lo_pct
     - 0.026, 0.009
     - 0.023, 0.009
     -

The performance-mode current falls by one unit in eight, and the frequency by a little less,
because the comparator's delay does not scale. ``freq_hi_typ`` (3.072 MHz within 5 %) fails, as
the fault entry requires.

What the model leaves out
-------------------------

- The bias trim after EN and the VREFC drift. The model runs at its figures from the first
  period, while the circuit's first periods after EN are up to 22 % short.
- The mirror's mode change. The six switched cascodes of each output turn on and off through
  about 4.3 Mohm, and VBP moves for about 2 us after a mode change, while the model changes the
  current at once.
- Supply and temperature, other than through the figures, and noise and mismatch.
- The watchdog of vc_tff, because OUT never stays high in the model.
