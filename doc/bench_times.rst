Bench times
===========

The times below come from one whole run of ``.ci/run`` in a fresh clone of commit 5865d16, with
an empty HOME, CI=true and a copy of shared/ beside it, on 8 cores. Each is the wall time of one
ngspice run, from the time its deck was written to the last write of its log. Every ngspice run
is one thread and signoff ran at most eight at once, so the wall time of a run stands for its CPU
time. For the last 25 minutes of the run five other single-thread simulations (the ``bias``
crossings in ``doc/long_runs.rst``) shared the machine, at a lower priority, while signoff ran
only its last three to six runs. The simulated time is the sum of the transient stop times of the
deck. Every whole-circuit run uses vc_comp and vc_timing extracted from their layout. The ``comp``
bench has no row and was not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a sign-off
     - Simulated time a run (us)
     - Wall time a run, mean (min)
     - Wall time a run, longest (min)
     - Wall time, all runs (min)
   * - osc_mc
     - 30
     - 6.8
     - 4.3
     - 5.3
     - 128
   * - drift
     - 3
     - 79 (5 runs of 15.8)
     - 36.9
     - 40.4
     - 111
   * - modechg
     - 3
     - 59, at a 0.5 ns maximum step
     - 31.1
     - 34.8
     - 93
   * - startup
     - 3
     - 50.3 (2 runs)
     - 20.7
     - 22.8
     - 62
   * - bias
     - 3
     - about 125, plus two .ac sweeps
     - 16.5
     - 16.8
     - 49
   * - bias under the fault compensation
     - 3
     - the same
     - 16.4
     - 16.8
     - 49
   * - startup_ramp
     - 3
     - 39.5 (2 runs)
     - 13.0
     - 15.0
     - 39
   * - jitter
     - 3
     - 27 operating points and one .noise sweep
     - 8.8
     - 13.5
     - 26
   * - osc
     - 3
     - 19
     - 8.7
     - 9.8
     - 26
   * - disable
     - 3
     - 16.1 (2 runs)
     - 5.4
     - 6.0
     - 16
   * - stall
     - 3
     - 16 (2 runs)
     - 4.8
     - 5.7
     - 15
   * - tff
     - 3
     - about 12
     - 1.7
     - 1.8
     - 5

The simulations add up to about 620 minutes of CPU, against the 200 minutes that a CI run may
use, and ``.ci/run`` took 99.0 minutes of wall time (5,941 s, with 36,934 s of user CPU) against
the aim of 30. The two drawn blocks' own configurations took about a minute each. Both aims are
missed by about three times. A whole-circuit transient runs at about 35 to 40 s of CPU a
simulated microsecond when eight runs share the machine (about 25 s alone), and no relaxation of
the step control ran every bench (``doc/bench_options.rst``). The runs are long by the
specification's windows: the settling rows count from 20 us after each event. On a machine with
2 cores the same run would not finish within CI's two hours.
