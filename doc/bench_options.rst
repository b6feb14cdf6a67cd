Simulation settings
===================

Every bench runs with ``method=gear reltol=1e-3 chgtol=1e-16 trtol=5 rshunt=1e12`` (the ``[spice]``
table of ``signoff/vitalclock.toml``) and a maximum step of 1 ns. The exceptions, each named in
its deck with the stop that it mends, are: the 1.3 V, -20 C and 1.2 V, 27 C points of ``drift``
(0.5 ns, see below); ``modechg`` at fast_hot (0.5 ns and a gmin of 100 pS); the voice-detect runs
of ``startup`` and ``disable`` at fast_hot (0.5 ns); the voice-detect run of
``startup_ramp`` (0.5 ns); the supply ramps of ``bias`` and ``bias_ramp`` (2 ns); and the ``tff`` bench,
which sets ``trtol=1`` itself.

- ``chgtol=1e-16`` and ``trtol=5`` keep the step short through fast edges. Without them
  ngspice stops with "timestep too small" at node VDD (see below).
- Without ``rshunt``, the operating point at slow_cold failed with NaN in every node. Nodes that
  are held only by leakage (off switches at -20 C) leave the matrix nearly singular. The shunt of
  1 Tohm on every node adds at most 1.3 pA to any node, which is below every current that a
  figure depends on (the smallest is the 13 nA sense load in vc_bias).

All figures below are from the schematic at tt, with the cells before commit 58cf243 (the copy
into R at its old size) unless the row
says otherwise. CPU times are user time of one ngspice run on one thread.

Where the steps go
------------------

With the first vc_tff (113 devices), ``osc_mc`` (7.5 us) took 19,133 accepted and 5,985 rejected
steps. Of the accepted steps, 6,858 sat at the 1 ns maximum and 9,136 were shorter than
30 ps, which together covered only 94 ns of the run. The short steps came in clusters at every OUT
edge, about 130 steps on each rise and 60 on each fall. In every cluster the fastest nodes were
inside vc_tff (``ph1d``, ``ph2d``, ``mode_enable``, ``mfn``, about 30 V/ns) or the unloaded output
of the testbench's clock-load buffer (``CLKL``, 45 V/ns).

The two flip-flops were then run side by side on ``osc_mc``, so that the machine's load was the
same for both.

.. list-table::
   :header-rows: 1

   * - vc_tff
     - CPU (s)
     - Newton iterations
     - Accepted steps
     - Rejected steps
     - f (MHz)
   * - first, 113 devices
     - 260
     - 77,018
     - 19,133
     - 5,985
     - 3.07419
   * - present, 81 devices
     - 217
     - 69,240
     - 17,791
     - 5,252
     - 3.07022
   * - NAND phase generator, 79 devices (not kept)
     - 221
     - 70,200
     - 17,931
     - 5,339
     - 3.07021

The present flip-flop's delay from OUT to the resets is about 0.25 ns longer, which lowers f by
0.13 %. Replacing the clock inverter and the ph1 NOR by a NAND saved two devices but cost steps,
so it was not kept. CPU times of one run vary by up to a third with the load on the machine, so
only runs made side by side are compared.

Between 1.0 and 2.5 us of the present flip-flop's run, 1,560 of 3,666 steps were shorter than
30 ps. The fastest node at each of them was:

.. list-table::
   :header-rows: 1

   * - Block
     - Short steps
     - Nodes
   * - vc_tff
     - 1,097
     - ``clock``, ``ph1``, ``ph1b``, ``ph2``, ``ph2b``, ``master``, ``master_out``, ``slave``,
       ``qb``, SELA, RSTA, RSTB
   * - vc_comp
     - 389
     - ``NB``, ``TA0``, ``TA1``, ``TB0``, ``TB1``, ``BEN``, ``SELAB`` (tail switches and their gates)
   * - testbench
     - 74
     - ``CLKL`` and the first node of the clock-load buffer, whose output has no load

Relaxed settings that stop
--------------------------

Each of these runs of ``osc_mc`` stopped with "timestep too small" at node VDD. "Present" is the
81-device vc_tff with 1 um keepers.

.. list-table::
   :header-rows: 1

   * - Setting
     - vc_tff
     - Stop
     - Event
   * - default ``chgtol``, ``trtol=5``, 1 ns
     - first
     - 1.06 us
     - comparator trip, OUT starting to rise
   * - default ``chgtol``, ``itl4=50``, 1 ns
     - first
     - 1.06 us
     - the same step and iteration count, so the iteration limit is not the cause
   * - ``chgtol=1e-16``, 10 ns
     - first
     - 0.45 us
     - first comparator trip
   * - default ``chgtol`` and ``trtol``, 1 ns
     - present
     - 0.56 us
     - first comparator trips
   * - default ``chgtol`` and ``trtol``, 5 ns
     - present
     - 0.45 us
     - first comparator trip
   * - ``chgtol=1e-15``, ``trtol=7``, 1 ns
     - present
     - 0.73 us
     - comparator trip
   * - ``chgtol=1e-16``, ``trtol=5``, 5 ns
     - present
     - 0.36 us
     - bias sense's snap (SEN in vc_bias)

Every stop comes in the step in which OUT or SEN starts to switch while the step is at its
maximum. After that Newton iteration failed, ngspice cut the step down to about 1e-21 s without
converging again. The tight charge tolerance avoids this by shortening the step before such an
edge.

Which node is in trouble
------------------------

The node that ngspice names at a stop is the first node of its list that failed the convergence
test. Every stop named one of the first nodes that no source fixes: VDD behind the harness's
10 ohm feed, or, with the supply tied straight to VDD, the internal node of the testbench's EN
or MODE buffer, whose input and output do not move at that time. So the failed iteration reaches
nodes far from any switching edge, and the name does not point at the cause. The runs below were made on ``osc_mc`` at tt (6.8 us, nominal
sample), with vc_comp and vc_timing extracted, in scratch copies of the project, several at a
time on the 8 cores.

.. list-table:: ``osc_mc`` at tt, scratch copies, ``method=gear reltol=1e-3`` in every row
   :header-rows: 1

   * - Supply in the harness
     - Other settings, maximum step
     - Result
     - CPU (s)
   * - 10 ohm feed and 100 pF (in use)
     - ``chgtol=1e-16 trtol=5 rshunt=1e12``, 1 ns (in use)
     - ran, f = 3.0283 MHz
     - 291
   * - tied to VDD
     - the same
     - ran, f = 3.0282 MHz
     - 297
   * - 10 ohm feed and 100 pF
     - ``chgtol=1e-16 trtol=5 rshunt=1e12 reltol=1e-4``, 1 ns
     - ran, f = 3.0279 MHz (reference)
     - 578
   * - tied to VDD
     - ``trtol=7 gmin=1e-10 rshunt=1e12``, 2 ns
     - ran, f = 3.0321 MHz (+0.14 % against the reference)
     - 158
   * - 10 ohm feed and 100 pF
     - ``trtol=7 gmin=1e-10 rshunt=1e12``, 2 ns
     - stopped at 1.18 us
     - 24
   * - 10 ohm feed and 100 pF
     - ``trtol=7`` (no shunt), 2 ns
     - stopped at 1.32 us
     - 28
   * - 10 ohm feed and 100 pF
     - ``trtol=7 abstol=1e-10 vntol=1e-5 rshunt=1e12``, 2 ns
     - stopped at 1.06 us
     - 23
   * - tied to VDD
     - ``trtol=7 gmin=1e-10 rshunt=1e12``, 5 ns
     - stopped at 2.91 us
     - 71
   * - tied to VDD
     - ``trtol=7 gmin=1e-10 rshunt=1e12``, 10 ns
     - ran, f = 3.100 MHz (+2.4 %), duty 49.17 %
     - 137
   * - tied to VDD
     - ``chgtol=1e-16 trtol=5 gmin=1e-10 rshunt=1e12``, 1 ns
     - ran, f = 3.0283 MHz
     - 317
   * - tied to VDD
     - ``method=trap trtol=7 gmin=1e-10 rshunt=1e12``, 2 ns
     - stopped at 3.25 us
     - 69
   * - tied to VDD
     - ``trtol=7 abstol=1e-10 vntol=1e-5 rshunt=1e12``, 2 ns
     - stopped at 4.56 us
     - 115
   * - tied to VDD
     - ``trtol=7`` (no shunt), 2 ns
     - stopped at 3.25 us
     - 87

In a scratch copy of vc_bias whose forty divider units and twenty precharge units were merged
into six long rhigh devices of the same ratio (not kept), the same kinds of run stopped too
(1.06 to 2.90 us). To see whether the kit's resistor model (r3_cmc, through OSDI) is the cause,
runs with ``trtol=7 rshunt=1e12`` at 2 ns and the supply tied to VDD were repeated with chosen
kit resistors replaced by plain resistors and capacitors of the same value, in a copy of the
flattened netlist. With the committed cells (stop at 1.06 us), a run of 3 us went through with
the divider and precharge units replaced, or with every resistor replaced, and stopped at 1.81,
2.26 and 2.58 us with only the four other current-generator resistors, the two of vc_tff or the
two of vc_timing replaced. With the merged copy (stop at 1.77 us), a run of 6.8 us went through
with the precharge segments replaced, and stopped at 2.91 us (one comparator resistor), 3.45 us
(every resistor that carries no current) and 2.57 us (every resistor; 4.08 us at 5 ns). So the
resistor model is not the cause, and a stop moves with any change to the netlist. No setting
that is faster than the one in use ran every bench, so the settings stay. A run that stops at
one corner gets a shorter maximum step in its deck, named there.

Where the CPU time goes
-----------------------

``osc_mc`` at tt (nominal sample, 6.8 us, extracted core, cells of commit 86c03bf) was run with
``rusage all`` after the transient, once with the Sparse solver in use and once with ``klu``
added to the options, side by side.

.. list-table::
   :header-rows: 1

   * - Solver
     - User CPU (s)
     - Newton iterations
     - Accepted, rejected steps
     - Matrix load (s)
     - Factor and solve (s)
     - f (MHz)
   * - Sparse (in use)
     - 276.5
     - 59,992
     - 15,748, 4,274
     - 236.5
     - 22.7
     - 3.0283
   * - KLU
     - 270.1
     - 60,071
     - 15,758, 4,297
     - 231.6
     - 19.9
     - 3.0283

Device evaluation takes 87 % of the run, about 3.9 ms a Newton iteration for 310 transistors,
73 kit resistors and the extracted capacitors, so the solver cannot save much, and KLU is not
used. On its own, a kit lv transistor costs about 6.5 us and an rhigh about 2 us an iteration
(100 of each in a bare deck). CPU time then follows the number of transistors and of Newton
iterations, and a shorter run needs fewer of either.

A likely cause of the stops, read in ngspice's public source and not tested on the build on
this machine: after a failed Newton iteration the transient loop cuts the step by eight and starts
again from the last iterate, without restoring the last accepted solution. Built-in models then
take their first voltages from an extrapolation of their stored state, but the kit's models,
compiled Verilog-A loaded through OSDI, read them from that iterate. This would fit the stops
described above, in which the step falls to about 1e-21 s without converging again.

Comparison against reltol=1e-4
------------------------------

Each setting was run on ``osc`` (23 us, both modes) at tt with the cells of that time, before
commit 58cf243.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - Accepted steps
     - f_hi (MHz)
     - f_lo (MHz)
     - Duty hi, lo (%)
     - Against reltol=1e-4
   * - ``reltol=1e-4``, ``trtol=5``, 1 ns
     - 589
     - 65,975
     - 3.06355
     - 0.772440
     - 49.958, 49.987
     - reference
   * - ``reltol=1e-3``, ``trtol=5``, 1 ns (in use)
     - 326
     - 40,751
     - 3.06405
     - 0.772469
     - 49.957, 49.987
     - f_hi +0.016 %, f_lo +0.004 %, duty within 0.001 points
   * - ``reltol=1e-3``, ``trtol=7``, 1 ns
     - 305
     - 37,941
     - 3.06416
     - 0.772479
     - 49.957, 49.987
     - f_hi +0.020 %, f_lo +0.005 %, duty within 0.001 points

``trtol=7`` would save 6 % and moves no figure, but ``trtol=5`` already fails at one drift point
at slow_cold, so it stays.

Drift at slow_cold
------------------

With the settings in use, the 1.3 V, -20 C point of ``drift`` stopped at slow_cold at the first
comparator trip, 0.32 us after EN. Run alone from a scratch copy of the deck, it ran to its end
(15 us) both ways below, and the two agree within 0.012 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - f_hi (MHz)
     - f_lo (MHz)
   * - ``trtol=5``, 0.5 ns
     - 327
     - 2.58003
     - 0.647565
   * - ``trtol=3``, 1 ns
     - 276
     - 2.58034
     - 0.647569

The deck gives that point alone a maximum step of 0.5 ns, because ``trtol`` sits in the
``[spice]`` table and would slow every run. The whole ``drift`` bench at slow_cold then ran to
its end in 1,578 s and gave ``drift_hi`` = 1.47 % and ``drift_lo`` = 1.19 % (limit 3 %).
