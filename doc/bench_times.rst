Bench times
===========

The times below come from one whole run of ``.ci/run`` in a fresh clone of commit e3447e5, with
an empty HOME, CI=true and a copy of shared/ beside it, on 8 cores. Each is the wall time of one
ngspice run, from the time its deck was written to the last write of its log. Every ngspice run
is one thread and signoff ran at most eight at once, so the wall time of a run stands for its CPU
time. No other simulation used the machine's CPU during the run (crossing runs started beside it
at the lowest priority got under two minutes of CPU each and were stopped). The simulated time is
the sum of the transient stop times of the deck. Every whole-circuit run uses vc_comp and
vc_timing extracted from their layout. The ``comp`` bench has no row and was not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a sign-off
     - Simulated time a run (us)
     - Wall time a run, mean (min)
     - Wall time a run, longest (min)
     - Wall time, all runs (min)
   * - drift
     - 3
     - 79 (5 runs of 15.8)
     - 41.3
     - 45.7
     - 124
   * - osc_mc
     - 30
     - 5.2
     - 3.4
     - 3.9
     - 102
   * - modechg
     - 3
     - 59, at 0.5 ns at fast_hot
     - 28.3
     - 35.4
     - 85
   * - startup
     - 3
     - 50.3 (2 runs)
     - 24.4
     - 29.5
     - 73
   * - jitter
     - 3
     - 27 operating points and one .noise sweep
     - 15.1
     - 33.7
     - 45
   * - startup_ramp
     - 3
     - 39.5 (2 runs)
     - 13.3
     - 15.0
     - 40
   * - bias
     - 3
     - about 47, plus two .ac sweeps
     - 10.7
     - 11.2
     - 32
   * - bias under the fault compensation
     - 3
     - about 47, plus two .ac sweeps
     - 10.6
     - 10.9
     - 32
   * - osc
     - 3
     - 19
     - 8.8
     - 9.8
     - 26
   * - disable
     - 3
     - 16.1 (2 runs)
     - 6.5
     - 7.3
     - 20
   * - bias_ramp
     - 3
     - 104
     - 6.5
     - 6.9
     - 20
   * - stall
     - 3
     - 16 (2 runs)
     - 5.3
     - 6.3
     - 16
   * - tff
     - 3
     - about 12
     - 1.6
     - 1.8
     - 5

The simulations add up to about 619 minutes of CPU, against the 200 minutes that a CI run may
use, and ``.ci/run`` took 96.5 minutes of wall time (5,790 s, with
37,012 s of user CPU) against the aim of 30. The two drawn blocks' own configurations
took about a minute each. Both aims are missed by about three times. Against the run of commit
5865d16 (620 minutes, 99.0 minutes of wall time), ``osc_mc`` is 26 minutes shorter, since it
measures from 3.5 us after EN and stops at 5.2 us, and the compensation fault reruns only the
``bias`` bench, whose 100 us ramp moved to ``bias_ramp``. ``modechg`` takes 1 ns at tt and
slow_cold. The enlarged copy into R cost back most of that: the 1.2 V, 27 C point of ``drift``
and the voice-detect runs of ``startup`` and ``disable`` at fast_hot need a 0.5 ns step, and the
``jitter`` bench falls back to transient operating points for longer. A whole-circuit transient
runs at about 35 to 40 s of CPU a simulated microsecond when eight runs share the machine, and
device evaluation takes 87 % of it (``doc/bench_options.rst``). On a machine with 2 cores the
same run would not finish within CI's two hours.
