Bench times
===========

The times below come from one whole run of ``.ci/run`` in a fresh clone of commit 9f3dd37, with
an empty HOME and a copy of shared/ beside it, on 8 cores. Each is the wall time of one ngspice
run, from the time its deck was written to the last write of its log. Every ngspice run is one
thread and signoff ran at most eight at once, so the wall time of a run stands for its CPU time.
For the last 20 minutes of the run up to three other single-thread simulations shared the
machine. The simulated time is the sum of the transient stop times of the deck. Every
whole-circuit run uses vc_comp and vc_timing extracted from their layout.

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
     - 4.5
     - 5.2
     - 135
   * - drift
     - 3
     - 79 (5 runs of 15.8)
     - 38.4
     - 42.8
     - 115
   * - startup
     - 3
     - 50.3 (2 runs)
     - 23.0
     - 25.7
     - 69
   * - modechg
     - 3
     - 59
     - 21.3
     - 26.6
     - 64
   * - startup_ramp
     - 3
     - 39.5 (2 runs)
     - 15.0
     - 16.0
     - 45
   * - bias
     - 3
     - about 125, plus two .ac sweeps
     - 13.2
     - 13.7
     - 40
   * - jitter
     - 3
     - 27 operating points and one .noise sweep
     - 12.1
     - 19.2
     - 36
   * - osc
     - 3
     - 19
     - 7.7
     - 8.3
     - 23
   * - stall
     - 3
     - 12 (2 runs)
     - 10.4
     - 27.1
     - 31
   * - disable
     - 3
     - 16.1 (2 runs)
     - 7.1
     - 8.3
     - 21
   * - tff
     - 3
     - about 12
     - 2.6
     - 2.9
     - 8

The simulations add up to about 620 minutes of CPU, against the 200 minutes that a CI run
may use, and ``.ci/run`` took 99.8 minutes of wall time (5,987 s, with 37,255 s of user CPU) against the aim of 30. The two
drawn blocks' own configurations took about a minute each, and the planted fault
``compensation`` reran ``bias`` at every corner in 14 minutes. Both aims are missed by about three times. A
whole-circuit transient runs at about 35 to 40 s of CPU a simulated microsecond when eight runs
share the machine (about 25 s alone), and no relaxation of the step control survived the
comparator's trips (``doc/bench_options.rst``). On a machine with 2 cores the same run would
not finish within CI's two hours.
