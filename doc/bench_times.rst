Bench times
===========

The times below come from one whole run of ``.ci/run`` in a fresh clone of commit a4abb12, with
an empty HOME, CI=true and a copy of shared/ beside it, on 8 cores (AMD EPYC). ``.ci/run`` took
58.7 minutes of wall time (3,524 s) and 19,700 s of user CPU (328 minutes), against the plan's budget of 90 minutes and 560 CPU minutes, and the specification's
aim of 30 minutes. Every ngspice run is one thread. Its CPU time was read from ``/proc`` every
5 s while it ran. Each whole-circuit run uses vc_comp and vc_timing extracted from their layout.
Other simulations shared the machine on two to three cores for the whole run, so each CPU time
here is about 1.6 times what the same run took on commit bd2104d with the machine to itself
(``drift`` 16.9 against 9.8 minutes a run, ``osc`` 2.8 against 1.8), and the wall time is longer
than a run on a quiet machine would take.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated a run (us)
     - Plan, us a run
     - CPU a run, mean (min)
     - CPU a run, longest (min)
     - CPU, all runs (min)
     - Plan, CPU (min)
   * - drift
     - 3
     - 64 (5 points of 12.8)
     - 63
     - 16.87
     - 19.22
     - 50.6
     - 98
   * - modechg
     - 3
     - 67, at 1 ns, vc_ctrl through d_cosim
     - 59
     - 25.07
     - 28.66
     - 75.2
     - 85
   * - osc_mc
     - 30
     - 4.5
     - 4.5
     - 1.58
     - 1.78
     - 47.4
     - 88
   * - startup
     - 3
     - 50.3 (2 runs)
     - 50
     - 14.52
     - 17.55
     - 43.6
     - 75
   * - startup_ramp
     - 3
     - 39.5 (2 runs)
     - 38
     - 9.06
     - 9.94
     - 27.2
     - 48
   * - model
     - 3
     - whole circuit 2 runs (12.3), ramp and flip-flop block decks
     - 
     - 6.30
     - 6.85
     - 18.9
     - 
   * - disable
     - 3
     - 16.1 (2 runs)
     - 16
     - 3.70
     - 4.68
     - 11.1
     - 18
   * - stall
     - 3
     - 16 (2 runs)
     - 16
     - 3.06
     - 3.41
     - 9.2
     - 18
   * - osc
     - 3
     - 14.5
     - 14.5
     - 2.82
     - 3.28
     - 8.5
     - 21
   * - bias_ramp
     - 3
     - 110
     - 
     - 3.04
     - 3.11
     - 9.1
     - 
   * - bias
     - 3
     - 18.9, plus eight 5 us pseudo-transients and two ``.ac`` pairs
     - 
     - 2.15
     - 2.18
     - 6.4
     - 30
   * - jitter
     - 3
     - three 5 us pseudo-transients, DC sweeps and four ``.noise``
     - 
     - 1.30
     - 1.38
     - 3.9
     - 5
   * - tff
     - 3
     - 15.7
     - 
     - 1.01
     - 1.04
     - 3.0
     - 25 with bias_ramp and comp

The ngspice runs add up to about 316 CPU minutes, with ``ctrl_tb`` and ``ctrl_flow`` (Icarus, Yosys
and OpenROAD, about 1.5 minutes between them), the three faults (``compensation``, ``ctrl_sync``,
``mirror_unit``) and the two drawn blocks' configurations (under a minute each) beside them.
``modechg`` now runs 67 us rather than 59 us, for READY's count in voice-detect mode at
slow_cold, and carries vc_ctrl through d_cosim, whose bridges cost about 40 % more time points
(``doc/failures.rst``). It is the longest run, at 28.7 CPU minutes at fast_hot here. The
``model`` bench runs its whole-circuit deck beside its block decks, so it takes two cores for
about 3 minutes a corner.

A later whole run, on commit 9b1492f, whose changes against a4abb12 are in documents and in the
status text of the README's table generator, ran in a fresh clone with an empty HOME, CI=true and
a copy of shared/ beside it, on 8 cores of another machine (Intel Xeon at 2.00 GHz) with nothing
else running. It ended in SIGNOFF PASS for all three configurations, with 36 of 36 items of the
whole circuit and every fault caught, in 68.5 minutes of wall time and 27,463 s of user CPU
(458 minutes) plus 128 s of system time. Its time per bench was not recorded, so the table above
stays that of a4abb12.

The fastest whole run so far with the model, the logic and every fault is that of commit 189a4a7,
whose changes against 9b1492f are in documents and a longer TopMetal1 strap, on VSS, at the ends of
vc_timing's capacitor rows. It ran in a fresh clone with an empty HOME, CI=true and a copy of
shared/ beside it, on 8 cores (AMD EPYC) with nothing else running, and ended in SIGNOFF PASS for
all three configurations, with 36 of 36 items of the whole circuit and every fault caught, in 39.4
minutes of wall time and 15,333 s of user CPU (256 minutes) plus 79 s of system time. Its time per
run was read from the times of each run's files in ``build/signoff/vitalclock/spec`` (command line
written, log last written); CPU per run was not sampled. Each ngspice run is one thread, so its wall
time is no less than its CPU time, and the load average read twice during the run was at most 8.1 on
8 cores, so the two should be close.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall a run, mean (min)
     - Wall a run, longest (min)
     - Wall, all runs (min)
   * - modechg
     - 3
     - 20.40
     - 22.89
     - 61.2
   * - drift
     - 3
     - 12.87
     - 14.43
     - 38.6
   * - osc_mc
     - 30
     - 1.18
     - 1.33
     - 35.5
   * - startup
     - 3
     - 11.28
     - 14.21
     - 33.9
   * - startup_ramp
     - 3
     - 7.68
     - 8.64
     - 23.0
   * - disable
     - 3
     - 2.93
     - 3.62
     - 8.8
   * - bias_ramp
     - 3
     - 2.57
     - 2.66
     - 7.7
   * - osc
     - 3
     - 2.56
     - 2.90
     - 7.7
   * - stall
     - 3
     - 2.30
     - 2.51
     - 6.9
   * - bias
     - 3
     - 1.56
     - 1.61
     - 4.7
   * - jitter
     - 3
     - 1.07
     - 1.17
     - 3.2
   * - tff
     - 3
     - 0.97
     - 1.05
     - 2.9

These ngspice runs add up to 234 minutes of wall time. The ``model`` bench took 3.2 to 3.6 minutes
a corner on two cores, the three faults 231 s between them, and each drawn block's configuration
under a minute.

The earlier runs are kept below for comparison. On commit bd2104d, before the model and the
logic, ``.ci/run`` took 25.6 minutes of wall time and 163.5 CPU minutes with the machine to
itself, 159 of them in ngspice.

A second whole run, on commit 980ce4f, whose changes against bd2104d are in documents, in
``signoff/pending`` and in a comment of the configuration, gave the same figures to the last
digit in 27.9 minutes of wall time and 10,891 s of user CPU (181.5 minutes), with 178 minutes in
ngspice and the longest run at 12.4 minutes, so the machine's speed varies by about a tenth
between runs. A third, on commit ca28288 (notes only against 980ce4f), with HOME set to a folder
that did not exist, again gave the same figures, in 32.7 minutes of wall time and 214 minutes of
user CPU, so the 30-minute aim is not met every time even on this machine. In the first run the
ngspice runs add up to 159 minutes of CPU. Runs started in the order of the rows that use
them, locked rows first (``osc``, ``drift``, ``osc_mc``, ``startup``, ``modechg`` and so on),
whatever the bench order of the configuration, and the longest run, ``drift`` at fast_hot, took
10.9 minutes. The drawn blocks' own configurations took under a minute each, and pytest and the
two layouts a few seconds.

Against the clean-clone run of commit e3447e5 (96.5 minutes, 619 CPU minutes) the CPU time fell
by 3.8 times, and most of that is the machine. Run alone, one ``osc_mc`` sample of commit e3447e5
(5.2 us) took 66.7 s of CPU on this machine, 12.8 s a simulated microsecond, and the same sample
of the present commit (4.5 us) 57.2 s, 12.7 s a microsecond. The earlier runs were recorded at
29 to 39 s a microsecond, so this machine runs ngspice 2.3 to 3.1 times faster. At this speed
the landed benches would have taken about 200 CPU minutes, and the bench changes (the shorter
windows of ``osc``, ``drift`` and ``osc_mc``, the 5 us pseudo-transient of ``bias`` and
``jitter``, ``modechg`` at 1 ns at fast_hot) save about a fifth of it. On a machine of the
earlier speed the same ``.ci/run`` would take roughly 60 to 80 minutes and 370 to 490 CPU
minutes, inside the plan's budget but not the 30-minute aim, and on a machine with 2 cores the
159 CPU minutes alone need at least 80 minutes. ``ci_time`` therefore stays in
``signoff/pending``.
