Bench times
===========

The times below come from one whole ``signoff run signoff/vitalclock.toml`` in the work tree on
8 cores, with every core busy for most of the run. Each is the wall time of one ngspice run,
from the time its deck was written to the last write of its log, so it includes the waiting
that the other runs caused. CPU time was not recorded separately. The simulated time is the sum
of the transient stop times of the deck.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a sign-off
     - Simulated time a run (us)
     - Wall time a run, mean (min)
     - Wall time a run, longest (min)
   * - osc
     - 3
     - 23
     - 10.5
     - 11.4
   * - drift
     - 3
     - 75 (5 runs of 15)
     - 36.6
     - 43.3
   * - osc_mc
     - 30
     - 7.5
     - 5.7
     - 7.0
   * - startup
     - 3
     - 72 (3 runs)
     - 32.5
     - 35.7
   * - modechg
     - 3
     - 85 (4 runs)
     - 35.2
     - 37.9
   * - stall
     - 3
     - 12 (2 runs)
     - 5.2
     - 6.3
   * - bias
     - 3
     - about 10, plus two .ac sweeps
     - 1.5
     - 1.6
   * - jitter
     - 3
     - one .noise sweep
     - 1.2
     - 1.4

The spec check took 78 minutes in all in that run (``report.json``), and 61 minutes in a
later run of ``.ci/run`` in a fresh clone with nothing else on the machine. Both are well over the 30 minutes that
CI aims at, and a whole-circuit transient runs at about 25 s of wall time a simulated
microsecond, against the 90 s a run that the plan allowed. Most of the time goes into evaluating
about 280 PSP transistors at every step of at most 1 ns. The ``comp`` and ``tff`` block benches
are run by ``signoff sim``; ``tff`` is also in the sign-off through its own rows.
