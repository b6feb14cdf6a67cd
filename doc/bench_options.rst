Simulation settings
===================

Every bench runs with ``method=gear reltol=1e-3 chgtol=1e-16 trtol=5 rshunt=1e12`` (the ``[spice]``
table of ``signoff/vitalclock.toml``) and a maximum step of 1 ns. The exceptions, each named in
its deck with the stop that it mends, are: the 1.3 V, -20 C and 1.2 V, 27 C points of ``drift``
(0.5 ns, see below); the voice-detect runs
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

Operating points from a pseudo-transient
----------------------------------------

Newton's operating point fails whenever vc_bias is in the netlist, because of its start-up latch,
so ``bias`` and ``jitter`` take theirs from ``optran``, a transient from every node at 0 V with
the sources at their DC values. ngspice repeats that transient before every analysis that needs
an operating point, not only before ``op``: the landed ``bias`` bench ran its 20 us
pseudo-transient eight times (``op``, four ``.ac`` and three ``tran``), which was most of its
cost. A 20 us pseudo-transient takes 24 s of CPU and a 5 us one 7 s.

The length was swept in trial decks that ran only the operating point and the two loop-gain
sweeps, with ``signoff sim`` at each corner on the cells of commit 6b7f5dd (vc_comp and vc_timing
extracted). Below 3 us the start-up has not ended (at 1 us START is still high at tt and
slow_cold, at 2 us Iref is 9 to 17 % high). At 3 us the DC loop gain at slow_cold is 9 dB low, and
at 4 us the OTA offset there is still 0.47 mV off its 20 us value. From 5 us every corner is within
0.025 ° of phase margin, 0.1 dB of loop gain and 0.05 mV of offset of the 20 us values, so both
benches use 5 us. VREF still creeps up through VREFC's time constant of about 6 us, and is up to
0.46 mV short at 5 us (Iref up to 0.11 % low). Neither is a row.

.. list-table:: ``bias`` operating point against the length of its pseudo-transient
   :header-rows: 1

   * - Corner
     - optran (us)
     - Iref (uA)
     - VREF (V)
     - PM voice-detect (deg)
     - PM performance (deg)
   * - tt
     - 20
     - 1.05218
     - 0.419924
     - 64.463
     - 65.762
   * - tt
     - 5
     - 1.05153
     - 0.419636
     - 64.474
     - 65.782
   * - slow_cold
     - 20
     - 0.88391
     - 0.384868
     - 64.977
     - 66.262
   * - slow_cold
     - 5
     - 0.88392
     - 0.384833
     - 64.976
     - 66.267
   * - fast_hot
     - 20
     - 1.24830
     - 0.454877
     - 64.759
     - 66.067
   * - fast_hot
     - 5
     - 1.24689
     - 0.454414
     - 64.771
     - 66.091

With the 5 us pseudo-transient, the EN-low pulses moved to ``bias_ramp`` (after its 100 us ramp,
where ``rearm_ok`` is now printed) and the voice-detect EN step cut to 6 us, a ``bias`` run took
82 s of CPU at each corner against 230 s for the landed bench on the same loaded machine, about
0.36 of the old cost. Every other figure of ``bias`` moved by less than 0.15 % or 0.05 mV, and
``start_us`` not at all. The final-value window of the performance-mode EN step stays at 7 to
7.9 us, because at fast_hot VREF and VREFC are still settling at 6 us and a window at 5.5 to 6 us
moved ``vrefc_settle_us`` from 4.70 to 3.78 us. Under the fault ``compensation`` the loop
oscillates and ``bias_pm`` fails at every corner (18.9 ° at slow_cold, and no unity-gain
crossing in performance mode at tt and fast_hot).

Jitter estimate
---------------

We estimate the rms period jitter in performance mode from three ``.noise`` analyses, because
ngspice has no periodic noise analysis and its devices make no noise in a transient. The bench
holds two copies of the circuit.

The bias domain is vc_bias, vc_timing and vc_comp as in the top, with ramp A held halfway by a
source. It is settled by a 5 us pseudo-transient, which starts with every node at 0 V, so FAULT
resets the start-up latch as at power-up, and the deck checks BIASOK, RUN and START after it.
After 5 us Iref is within 0.1 % and VREFC within 0.7 mV of a 40 us settle at every corner, while at
3 us Iref is still up to 0.6 % off. Both ``.noise`` runs of this domain take the same
pseudo-transient as their operating point.

The trip domain is a second vc_comp whose VBT and VREFC come from sources set to the settled
values. Newton finds its operating points, the pseudo-transient is switched off for it, and a
failed operating point stops the run. The trip point comes from one DC sweep of the held input
(100 uV steps from VREFC − 100 mV to VREFC + 30 mV, then 1 uV steps) where OUT crosses VDD/2.
The comparator trips 8 to 32 mV early over the corners. The gain from ``.noise`` must agree with
the slope of the sweep within 10 % (it agrees within 0.03 %).

Each share is the rms period error from 1 kHz to 10 GHz, divided by the period T:

- Comparator: √2 · vn / (2 · VREFC), where vn is the output noise referred to ramp A through the
  gain at the trip point. The two crossings of a period are made by different pairs.
- Charging current: the noise current into the held ramp, weighted by sinc²(πfT) and divided by
  the charging current.
- VREFC: the noise on VREFC, weighted by cos²(πfT/2) and divided by VREFC.

The shares add in power, which errs high, since VREF's noise moves VREFC and Iref the same way.
Noise below 1 kHz is frequency wander over a 1 ms record and is left out. The charging-current
share hardly depends on that edge (0.098 % from 1 kHz, 0.093 % from 100 kHz at tt), and flicker
is about 1 % of it. Left out as well: the noise on VBT, the kT/C noise left on a ramp when its
reset opens (about 0.011 % by hand), and voice-detect mode.

.. list-table:: ``jitter`` with ``signoff sim`` on the cells of commit 6b7f5dd (vc_comp and vc_timing extracted)
   :header-rows: 1

   * - Corner
     - period_jitter_pct
     - Comparator (%)
     - Charging current (%)
     - VREFC (%)
     - CPU a run (s)
   * - tt
     - 0.1009
     - 0.0222
     - 0.0979
     - 0.0105
     - 47
   * - slow_cold
     - 0.1074
     - 0.0170
     - 0.1056
     - 0.0100
     - 50
   * - fast_hot
     - 0.0954
     - 0.0287
     - 0.0903
     - 0.0112
     - 45

The estimate is about twice the 0.05 % stretch row at every corner. The charging current's noise,
about 2.6 pA/√Hz into the held ramp at tt and flat from 100 kHz to about 1 MHz, sets it, and most
of that noise comes from vc_bias. A breakdown by device at 300 kHz and tt gives the reference
diode 27 % of the noise power, the copy into R 21 %, the OTA 19 %, the sink 14 %, R and the VREFC
resistor about 3 % each, and the eight mirror units of vc_timing about 10 %. Meeting the stretch
would need a change to the current generator, such as filtering VBP toward the mirror outputs or
narrowing the loop's noise band. The landed bench's bisection of 25 operating points fell back to
transients at every step and took 45 CPU minutes a sign-off, with no figure at slow_cold.

Measurement windows
-------------------

Edges fall at any phase, so a window holds n whole periods only if it spans n + 1 periods. The
windows are sized at slow_cold, where the periods are longest (0.402 us and 1.579 us), and each
mode is measured from 3 us after its event:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated (us)
     - Events
     - Periods measured
   * - ``osc``
     - 14.5
     - EN at 0.45 us, MODE falls at 5.1 us
     - three whole in each mode
   * - ``drift``
     - 12.8 a point, five points
     - EN at 0.2 us, MODE falls at 4.9 us
     - three performance, two voice-detect, at points up to 2 % slower than the corner
   * - ``osc_mc``
     - 4.5
     - EN at 50 ns
     - three at tt, with 3 sigma of mismatch

With ``signoff sim`` on the cells of commit f345b21 (extracted core), ``osc`` printed every figure
at tt and slow_cold and ``drift`` at slow_cold. At tt the figures agree with the 5 us windows of
the clean-clone run of commit e3447e5 within 0.01 % (3.0226 and 0.76913 MHz). At slow_cold the
performance-mode frequency reads 2.48082 MHz, 0.25 % below the 2.487 MHz measured from 5 us after
EN, because the start-up preset lands above the final current and the OTA is still trimming it
down at 3 us. The same settling moved ``drift`` at slow_cold from 1.94 to 1.49 % (performance)
and 1.67 to 1.64 % (voice-detect). Both rows keep a wide margin to 3 %. The cells between those
two runs differ only in devices merged with ``m`` (below), which leaves the circuit without
mismatch as it was.

Fewer devices
-------------

Device evaluation takes most of every run, so units whose mismatch carries no figure are one
device with ``m`` in vc_bias: the three reference diode units and their cascodes, the three sink
units, the three sink copies that set VBT and VBPC, and the eight units of the preset diode. The
loop corrects the diode's and the sink's own mismatch, and VBT, VBPC and the preset set no
ratio of the frequency. Copies made with ``m`` share one mismatch draw, so the units that set a
ratio (the copy into R, the mirror outputs, the OTA and comparator pairs) stay separate
instances. vc_bias went from 90 to 75 transistors. vc_comp and vc_timing are simulated from their
extracted layout, so their schematics keep every unit, as LVS needs.
