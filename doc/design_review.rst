Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the
plan and the locked limits. They worked concrete cases by hand and by reading, with no
simulation, and reported only faults that they could show. A second reading of the plan and the
specification later added case S1. The table keeps each finding, the fix taken into the plan, and
the bench or run that covers it. Where the part that covers a finding is not built yet, the row
names the stage that brings it, and the part stands in ``signoff/pending``.

Severity is *serious* where the case breaks a limit or leaves the IP stuck, and *minor* otherwise.
The sign-off runs only the benches that a row uses. The ``comp`` block bench has no row yet and
is run with ``signoff sim`` while designing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - tt, performance mode. The active pair's reference device draws charge from the tap just
       before each crossing, so VREF sits high at the crossing and f moves 0.5 to 2.5 %.
     - serious
     - The comparator has its own reference VREFC behind a series rhigh and a MIM decap, bypassed
       in hold, and its block bench takes VREFC from vc_bias.
     - ``osc`` prints the VREFC ripple (``vrefc_pp_mv``). The ``model`` bench takes VREFC per
       mode from vc_bias in its ramp bench, and ``model_hi`` and ``model_lo`` hold at every
       corner.
   * - R2
     - Any corner. The ramp node carries 20 to 40 fF besides the MIM and starts below ground, so a
       model built on the MIM value runs fast.
     - serious
     - The model takes C_eff, the start voltage and the charging current from a loaded ramp
       bench, and R is centred on C_eff.
     - ``comp`` prints ``ichg_hi_ua``, ``ichg_lo_ua`` and ``v0_mv``. The ``model`` bench measures
       C_eff, V0 and the current per ramp and mode on loaded ramps, and ``model_hi`` and
       ``model_lo`` hold at every corner.
   * - R3
     - ss, 1.1 V, 85 C. Every current is a copy of 0.35·VDD/R, so the comparator delay grows with
       T/VDD while R·C/m does not, and drift reaches 3 %.
     - serious
     - Delay budgets of 5 ns and 20 ns with a small change over V and T, weak-inversion stages,
       clamped first-stage swing.
     - ``comp`` (``td_hi_ns``, ``td_lo_ns``) and ``drift`` at every corner. The 1.3 V, -20 C
       point runs with a 0.5 ns maximum step (``doc/bench_options.rst``).
   * - R4
     - Voice-detect mode. Switching mirror units at their VBP gates halves the dominant-pole
       capacitance and the margin falls to about 38°.
     - serious
     - MODE switches units at the cascode gates only, never on VBP.
     - ``bias`` prints the worse margin of both modes at every corner.
   * - R5
     - EN step or slow supply ramp. A ramp passes VREF before the comparator is biased, or OUT
       leaves standby high, and no rising edge ever comes.
     - serious
     - BIASOK from vc_bias. Hold (ENI = 0 or BIASOK = 0) resets the flip-flop, holds both caps,
       clamps OUT low.
     - ``startup`` (supply ramp with EN high and an EN-low pulse), ``stall`` (forced bad state).
   * - R6
     - A slow supply ramp, and a short EN-low pulse that leaves the start-up disarmed.
     - serious
     - bias_start counts from VDD at 99 %. The start-up senses the level and re-arms below about
       30 % of Iref.
     - ``bias`` (EN step, 1 us supply ramp), ``bias_ramp`` (100 us ramp, EN-low pulses), and
       the 1 ms ramp of ``make longruns`` (``doc/long_runs.rst``).
   * - R7
     - MODE rises within the comparator's trip in voice-detect mode and the flip-flop toggles
       twice, giving a CLK pulse of a few ns.
     - serious
     - MODE is re-timed in vc_tff on OUT's fall, so every half period runs in one mode.
     - ``modechg`` with changes at several phases in both directions, every corner.
   * - R8
     - READY is wrong at power-up with EN high, after a short MODE pulse, and at the fastest
       crossing.
     - serious
     - vc_ctrl is reset by hold, fed the re-timed MODEI, and counts 80 and 20 cycles.
     - ``ctrl_tb`` around the model (power-up with EN high, short MODE pulses, EN-low pulses,
       both counts exactly), the reset test, and own row ``ready_count`` in ``modechg`` at every
       corner.
   * - R9
     - ff, 1.3 V, 85 C with wcs passives, and ss with bcs passives, narrow the OTA's range and
       the mirror's headroom beyond the locked corners.
     - serious
     - Size for those crossings, and run each block's shortest bench there outside CI.
     - ``make crossings`` (``benches/long/crossings.toml``), recorded in ``doc/long_runs.rst``.
       ``comp`` and ``tff`` ran at all six crossings with the previous vc_bias and vc_tff, and
       ``bias`` at all six with the OTA-driven vc_bias before its copy into R was enlarged. None
       of the three has been rerun on the present cells.
   * - R10
     - osc_mc with 30 seeds. With the pair coefficients and the shared load the computed sigma is
       about 0.9 %, and a 30-sample sigma reads above 1 % one time in five.
     - serious
     - Mirror units at least 2 um wide, separate instances for matched units, sigma aimed at
       0.75 %.
     - ``osc_mc`` in CI: 0.863 % over its 30 samples since the copy into R was enlarged
       (``doc/failures.rst``), against the 0.75 % aim. The per-block budget (``make
       mismatch-budget``) ran to about half its samples on the previous cells, and the 300-sample
       run (``make mismatch300``) has not been run (``doc/long_runs.rst``).
   * - R11
     - slow_cold. The OTA's tail alone slews 1 to 1.4 pF of mirror gates in 1.7 to 2.7 us.
     - serious
     - The start-up pulls VBP down until Iref passes half its value.
     - ``bias`` at slow_cold (``start_us``, ``vbp_settle_us``).
   * - R12
     - About 120 whole-circuit transients a CI run.
     - serious
     - One drift deck a corner, modechg as one run in both directions, the disables and the
       supply ramp in benches of their own, maximum step near 1 ns, only measured nodes saved.
     - CI wall time, and the per-bench table in ``doc/bench_times.rst``.
   * - R13
     - The switch's Ron·Ichg and charge-injection budgets cannot both hold.
     - serious
     - One budget on the net start voltage, within 2 mV, given to the model.
     - ``comp`` prints ``v0_mv``.
   * - R14
     - The idle pair leaks between the load nodes through its floating source.
     - minor
     - Budget of 0.1 % of the stage current at fast_hot.
     - The operating-point table in ``doc/operating_points.rst``.
   * - R15
     - The comparator's return slews near 0.1 V/ns, and a flip-flop on one local inverter can
       toggle twice at ff, 85 C.
     - minor
     - A buffered, non-overlapping local clock.
     - ``tff`` with a slow falling OUT at fast_hot.
   * - R16
     - Resetting the flip-flop on EN's fall leaves a sub-ns CLK high time.
     - minor
     - The bias runs on ENI = EN or Q, so the oscillator stops at Q's next fall.
     - ``disable`` (EN falls in each mode), own row ``disable_min_pulse``.
   * - R17
     - Flip-flops of vc_ctrl leak a few nA in standby.
     - minor
     - A standby budget of 50 nA at typical.
     - ``osc`` prints ``idd_off_na``.
   * - R18
     - Removing one of eight units from one output moves f_hi by only 6.4 % and fails no row.
     - minor
     - The fault removes a unit from both outputs.
     - The faults come with the faults stage.
   * - R19
     - "1 unit plus 3" against "2 and 8 units" would halve m.
     - minor
     - Each output has 2 reference-sized units plus 6 switched.
     - ``cells/vc_timing.spice`` and ``comp`` (``ichg_hi_ua`` against ``ichg_lo_ua``).
   * - R20
     - slow_cold, EN step. About 2 pF of mirror gates slewed by a 0.42 uA tail takes 3.3 us.
     - serious
     - The start-up presets VBP until Iref passes half its value, VBP within 20 mV 1 us after ENI.
       Replaced by R23, since a preset on VBP breaks the specified loop (R22).
     - ``bias`` at slow_cold and fast_hot in both modes (``vbp_settle_us``).
   * - R21
     - Kind models runs no DRC or LVS on the drawn blocks.
     - minor
     - Each drawn block gets its own configuration of kind analog.
     - ``signoff/vc_comp.toml`` and ``signoff/vc_timing.toml`` (DRC, LVS, extraction, one row
       each), and the fault ``layout_gates``, which LVS catches. That DRC reports no TopVia1 that lies
       partly outside TopMetal1 (TV1.d in vc_timing, ``doc/failures.rst``), and no check in CI
       covers that case.
   * - S1
     - slow_cold, EN high, VDD ramps over 1 ms. BIASOK ends hold near 0.55 V while the comparator
       is starved. OUT rises, Q goes to 1, the new ramp passes VREFC before OUT has returned, and
       OUT stays high. Q = 1 keeps ENI high, so EN low cannot clear it.
     - serious
     - A watchdog in vc_tff asserts hold, whatever EN and Q are, when OUT stays high for about
       1 us, then releases once the ramps are reset.
     - ``stall`` (forced stuck state with EN high, and with EN taken low) at every corner, with
       the rows ``stall_recover`` and ``stall_disable``. The 1 ms ramp at slow_cold
       (``make longruns``) ran on commit bd2104d: CLK started at 0.903 V and settled within
       0.061 % (``doc/long_runs.rst``).

Second round: the specified current generator
---------------------------------------------

The first circuit's NMOS-input OTA (change A1 below) was replaced by the PMOS-input OTA that the
specification names, driving the gate NG of an NMOS sink into a diode-connected PMOS reference.
One reviewer who had only the specification and the changed plan worked its cases by reading,
with no simulation. R27 was found by reading the first circuit's waveforms. R23 replaces the VBP
preset of R20.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R22
     - Every corner, with the first circuit's pull-down on VBP carried over. The copy feeds R more
       than Iref, VR rises above VREF, the OTA holds NG at ground, and the current collapses when
       the injection stops.
     - serious
     - The start-up acts on NG, never on VBP, and the sense that ends it is not satisfied by the
       start-up's own current.
     - ``bias`` (EN step, supply ramps, EN-low pulses) at every corner, ``bias_start``.
   * - R23
     - slow_cold, voice-detect mode. Released at half current, the OTA slews its MIM for 2.2 to
       2.5 us and bias_start lands near 3 us.
     - serious
     - NG is preset to a matched NMOS diode fed by an rppd start-up current of 1.1 to 1.4 times the
       final current, held until the sensed current passes about 90 %.
     - ``bias`` at slow_cold in voice-detect mode (``start_us``, ``vbp_settle_us``).
   * - R24
     - tt and slow_cold, voice-detect mode. The switched-off units add about 30 % to VBP's
       capacitance, and a margin sized in performance mode falls to 40 to 45 °.
     - serious
     - The NG MIM is sized at slow_cold in voice-detect mode, with every pole listed.
     - ``bias`` prints the worse margin of both modes (``bias_pm``), at every corner and at the
       crossings. The fault ``fault_compensation`` removes the MIM and must fail ``bias_pm``.
   * - R25
     - tt, voice-detect mode. The diode branch adds 1 to 1.6 uA to the first circuit's 7.17 uA.
     - minor
     - The diode branch is capped at 1.5 Iref and the OTA tail stays near Iref/12. The 5 uA
       stretch is out of reach in this architecture.
     - ``osc`` (``idd_hi_ua``, ``idd_lo_ua``) at tt.
   * - R26
     - slow_cold, voice-detect mode. A slewing start-up leaves Iref about 1 % low at 5 us, inside
       the steady-state windows.
     - minor
     - R23's preset brings the settling under 5 us.
     - ``startup`` prints the frequency error 5 us after EN in each mode.
   * - R27
     - slow_cold, 10 us supply ramp with EN high and a 100 ns EN-low pulse at 5 us. BIASOK follows
       the supply from 0.46 V while Iref stays near 1 nA, hold ends at 0.54 V, and no current ever
       flows.
     - serious
     - Zero current reads as "not OK" by construction, the start-up detects the zero-current
       state itself, and hold lasts until the supply can run the comparator, with Q cleared.
     - ``startup_ramp`` in both modes at every corner (row ``startup_ramp``).

Third round: the landed corners and the simulation budget
---------------------------------------------------------

With every transistor row met on the extracted core, the landed circuit and its benches were
reviewed for the sign-off's time (R28 to R30), and one reviewer then worked cases through the
plan's budget in simulated microseconds (R31 to R35). Each finding changed a bench or the plan's
budget, and none changed a locked row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R28
     - slow_cold. The jitter bench found the trip point by 25 operating points, each a transient
       fallback on vc_bias's start-up latch: no figure at slow_cold, untrusted ones elsewhere,
       45 CPU minutes a sign-off.
     - minor
     - One 5 us pseudo-transient settles the blocks, a second vc_comp fed from the settled VBT
       and VREFC gives the trip point from one DC sweep and its noise from one ``.noise``, and
       the charging current's and VREFC's noise come from their own ``.noise``
       (``doc/bench_options.rst``, "Jitter estimate").
     - ``jitter`` prints ``period_jitter_pct`` and its three shares at every corner, in under a
       CPU minute a run (stretch row ``jitter_stretch``, printed as an estimate).
   * - R29
     - Every corner. ``bias`` took its operating points from a 20 us pseudo-transient, which
       ngspice repeats before each of its eight analyses, so the fault ``compensation`` cost
       32 CPU minutes.
     - minor
     - The pseudo-transient is 5 us, the shortest that settles the loop at every corner (shown
       against 20 us in ``doc/bench_options.rst``), and the EN-low pulses moved to
       ``bias_ramp``.
     - ``bias`` (``pm_deg``, ``start_us``) at every corner; the fault ``compensation`` fails
       ``bias_pm``; ``doc/bench_times.rst``.
   * - R30
     - 8 cores. The specification's 30 minutes for CI cannot be met with the locked rows on
       ngspice, whose OSDI retries keep the step short.
     - minor
     - The sign-off holds the plan's budget of 560 CPU minutes and 90 minutes instead, and the
       30-minute aim stays listed.
     - ``ci_time`` in ``signoff/pending``; ``doc/bench_times.rst`` from the clean-clone run.
   * - R31
     - slow_cold. A 12 us ``osc`` holds at most two voice-detect periods and a 10 us drift point
       none that ``drift_lo`` can use.
     - serious
     - Windows of n + 1 periods at slow_cold for n whole ones: ``osc`` 14.5 us, ``drift``
       12.8 us a point (the plan's 12.6 us plus room for points up to 2 % slower than the
       corner), ``osc_mc`` three periods from 3 us after EN.
     - ``osc`` and ``drift`` print every figure at slow_cold (``doc/bench_options.rst``,
       "Measurement windows"), and the clean-clone run.
   * - R32
     - A settling row that ends at 20 us plus three periods compares those periods with
       themselves, so a slow drift would pass.
     - minor
     - ``startup`` and ``modechg`` keep their lengths, and a record outside CI compares the
       frequency 20 us and 60 us after EN in both modes at every corner.
     - ``make settle60`` (``benches/long/settle60.sp``), in ``doc/long_runs.rst``.
   * - R33
     - fast_hot. ``modechg`` at 0.5 ns took about 35 minutes, one run longer than a third of
       the wall-time budget.
     - minor
     - No run over 40 minutes, and one recorded attempt at 1 ns at fast_hot, which cured the
       stop with a weaker clock input pull-up in vc_tff. signoff starts the runs in the order of
       the rows that use them, so the longest cannot be put first from the configuration. The
       longest run, ``drift`` at fast_hot, took 10.9 minutes.
     - ``doc/bench_times.rst``; the attempt in ``doc/failures.rst``; ``modechg`` at 1 ns at
       every corner.
   * - R34
     - vc_ctrl as kit cells in every whole-circuit bench would add about 400 transistors.
     - minor
     - vc_ctrl runs through d_cosim, its RTL in Icarus behind a kit buffer on each pin, in
       ``modechg`` only. Its bridges cost a run about 40 % more CPU time, so the other benches
       take a pin view with the same input buffers and READY low. Its counts are shown in
       Icarus. Its supply current is therefore in no transistor bench of the sign-off, and
       stands in ``signoff/pending`` (``ctrl_current``).
     - ``ctrl_tb``; own row ``ready_count`` (``modechg``, the count of 20 and the fall on a
       change, every corner).
   * - R35
     - The block benches with ``bias_ramp`` added up to 134 CPU minutes.
     - minor
     - The shorter pseudo-transient of R29, and vc_bias's units whose mismatch carries no figure
       drawn as one device with ``m`` (90 to 75 transistors). Units that set a ratio stay
       separate.
     - ``doc/bench_times.rst``; ``fsigma_hi`` over the sign-off's 30 samples.

Changes after the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Change
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - A1
     - fast_hot. VBP sits at 0.91 V, and a PMOS-input OTA with its gates at VREF (0.455 V) keeps
       its pair saturated only up to about VREF + VT, so it cannot drive VBP there.
     - serious
     - vc_bias used an NMOS-input OTA with loads at a mirror unit's current density. This departed
       from the specification's PMOS-input OTA. It is replaced by the specified generator, whose
       review is the second round above.
     - ``bias`` (``pm_deg``, ``start_us``, ``ota_offset_mv``) at every corner.
   * - A2
     - Whole-circuit transients stopped with "timestep too small" at fast edges, and the
       operating point at slow_cold failed.
     - serious
     - Tighter timestep control and a 1 Tohm shunt on every node, in ``[spice]`` of the
       configuration (``doc/bench_options.rst``).
     - Every whole-circuit bench.
   * - A3
     - tt, voice-detect mode. With R centred on the extracted ramps, the diode branch at 4/3 Iref
       took the supply current to 9.13 uA against 9 uA.
     - serious
     - Three diode units carry Iref, the low end of the plan's range, and the NG MIM stays at 3 pF.
     - ``osc`` (``idd_lo_ua``) at tt, ``bias`` (``pm_deg``) at every corner.
   * - A4
     - fast_hot, a change to performance mode. The cascode gates GA and GB are tied from VDD to
       VBPC at once, and the first half period runs 40.4 % of the period.
     - serious
     - An rhigh of about 4.3 Mohm between each mode switch and GA (GB) in vc_timing, drawn.
     - ``modechg`` (``mode_min_pulse``) at every corner, ``signoff/vc_timing.toml``.
   * - A5
     - Every OUT edge cost the whole-circuit transient 60 to 130 steps of a few ps inside vc_tff.
     - minor
     - vc_tff with 81 devices, cross-coupled NOR phases and long-channel keepers.
     - ``tff`` and ``stall`` rows at every corner; ``doc/bench_options.rst``.
