Bench times
===========

The times below come from one whole run of ``.ci/run`` in a fresh clone of commit bd2104d, with
an empty HOME, CI=true and a copy of shared/ beside it, on 8 cores (AMD EPYC). ``.ci/run`` took
25.6 minutes of wall time (1,538 s) and 9,810 s of user CPU (163.5 minutes), against the plan's
budget of 90 minutes and 560 CPU minutes, and the specification's aim of 30 minutes. Every
ngspice run is one thread. Its CPU time was read from ``/proc`` every 5 s while it ran, and its
wall time is the span from the time its deck was written to the last write of its log. Each
whole-circuit run uses vc_comp and vc_timing extracted from their layout. One other simulation
shared the machine, the 1 ms supply ramp at the lowest priority on one thread; the other long runs
were stopped for the time of the run.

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
     - 9.83
     - 10.92
     - 29.5
     - 98
   * - modechg
     - 3
     - 59, at 1 ns at every corner
     - 59
     - 8.90
     - 9.79
     - 26.7
     - 85
   * - osc_mc
     - 30
     - 4.5
     - 4.5
     - 0.89
     - 0.97
     - 26.8
     - 88
   * - startup
     - 3
     - 50.3 (2 runs)
     - 50
     - 8.10
     - 9.71
     - 24.3
     - 75
   * - startup_ramp
     - 3
     - 39.5 (2 runs)
     - 38
     - 5.48
     - 6.19
     - 16.4
     - 48
   * - disable
     - 3
     - 16.1 (2 runs)
     - 16
     - 2.09
     - 2.64
     - 6.3
     - 18
   * - stall
     - 3
     - 16 (2 runs)
     - 16
     - 1.64
     - 1.86
     - 4.9
     - 18
   * - osc
     - 3
     - 14.5
     - 14.5
     - 1.81
     - 2.06
     - 5.4
     - 21
   * - bias and the fault ``compensation``
     - 6
     - 18.9, plus eight 5 us pseudo-transients and two ``.ac`` pairs
     - 
     - 1.38
     - 1.46
     - 8.3
     - 30
   * - bias_ramp
     - 3
     - 110
     - 
     - 2.08
     - 2.09
     - 6.2
     - 
   * - tff
     - 3
     - 15.7
     - 
     - 0.74
     - 0.78
     - 2.2
     - 25 with bias_ramp and comp
   * - jitter
     - 3
     - three 5 us pseudo-transients, DC sweeps and four ``.noise``
     - 
     - 0.72
     - 0.74
     - 2.2
     - 5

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
