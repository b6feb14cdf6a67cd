Control logic (vc_ctrl)
=======================

vc_ctrl raises READY once CLK has run a fixed number of cycles in one mode, so that the
modulator knows when the clock has settled. It is clocked by CLK, reset by HOLD and fed the
re-timed MODEI from vc_tff. It never gates CLK. The RTL is ``rtl/vc_ctrl.sv``, and it goes
through the stock OpenROAD flow for ihp-sg13g2 with ``flow/run.py``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - CLK from vc_tff. It stops low in hold.
   * - ``hold``
     - input
     - HOLD from vc_tff, an asynchronous reset, active high
   * - ``mode``
     - input
     - MODEI from vc_tff, 1 in performance mode and 0 in voice-detect mode
   * - ``ready``
     - output
     - READY, high once the count is complete

Operation
---------

We number the rising CLK edges from an event, the first rising edge after the event being
edge 1. An event is the fall of HOLD or a change of MODEI. N is 80 when MODEI is 1 after the
event, and 20 when it is 0. Both last 20 us at the fastest oscillation row (3.99 MHz and
0.998 MHz) and 26 us at the nominal frequencies.

.. list-table::
   :header-rows: 1

   * - Event
     - READY falls
     - READY rises
   * - HOLD rises
     - at once, through the asynchronous reset
     - never while HOLD is high
   * - HOLD falls
     - (already low)
     - just after edge N, for the MODEI sampled at edge 1
   * - MODEI changes
     - just after edge 3
     - just after edge N, for the new MODEI

The registers are these.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Cleared by
     - Function
   * - ``reset_stages``
     - 3
     - HOLD
     - reset synchroniser. Its last stage (``run``) holds the count in reset.
   * - ``mode_meta``, ``mode_sync``
     - 2
     - HOLD
     - two-flop MODEI synchroniser
   * - ``mode_last``
     - 1
     - HOLD
     - ``mode_sync`` one edge earlier. A change is seen where the two differ.
   * - ``edges``
     - 7
     - ``run``
     - edges since the event, from 3 up to N
   * - ``ready``
     - 1
     - ``run``
     - READY

HOLD clears every register asynchronously, and READY falls one inverter and two flip-flop reset
delays after HOLD rises. The release is synchronised. The reset synchroniser and the MODEI chain
leave reset when HOLD falls, while CLK is stopped, and the count leaves reset just after edge 3,
one CLK-to-Q delay after an edge and never on one. The reset synchroniser has three stages rather
than two, so that the MODEI chain is full when the count starts. The mode present when HOLD falls
therefore gives one count and never looks like a change.

MODEI moves only on OUT's fall after a toggle, a few nanoseconds after a CLK edge of either sign,
so every rising edge samples a settled MODEI and the synchroniser guards against the unexpected
only. A change reaches ``mode_sync`` just after edge 2 and is seen at edge 3, where READY falls and
the count restarts from 3. The count after HOLD starts from 3 too, because the count logic's
first edge is edge 4.

Special cases:

- A MODEI change during a count restarts it with the new N.
- A MODE change during hold moves MODEI at once, and the count after HOLD uses the mode present at
  HOLD's fall, with no restart. A MODEI change between HOLD's fall and edge 1 is taken the same
  way.
- A MODE pulse shorter than a CLK period gives, at most, a MODEI pulse of one CLK half period.
  When it covers a rising edge (a CLK low time), vc_ctrl sees two changes and the count restarts
  in the mode that MODEI returns to, with READY low from edge 3 of the first change.
- A MODEI pulse that starts after a rising edge and ends before the next (one CLK high time in
  the other mode) is never sampled, and READY stays as it was. This follows from sampling MODEI
  on the rising edge only.

Implementation
--------------

``flow/run.py`` runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` in a folder of
its own (``build/flow/orfs``, or the run folder under ``signoff``), so that nothing is written
into ``$FLOW_HOME`` or the source tree. It then times the routed design at each corner in a
session of its own, checks the routing, and simulates the routed netlist. Its settings in
``flow/config.mk`` are these:

- ``CORNERS = slow fast``, with ``sg13g2_stdcell_slow_1p08V_125C`` and
  ``sg13g2_stdcell_fast_1p32V_m40C``, so that repair sees setup at the slow corner and hold at the
  fast one, with a hold margin of 0.1 ns.
- A die of 140 um by 140 um and a core of 100 um by 100 um, which the power ring needs, at a
  placement density of 0.35.
- ``CTS_CLUSTER_SIZE = 8`` for the Liberty fanout limit of 8, and ``CTS_BUF_DISTANCE = 100``.
- Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global-routing layer
  adjustment of 0.3.
- Filler cells ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, with no decap cells.
- The detailed router's seed fixed at 7 (``OR_SEED``). The other steps are deterministic.

The constraints are in ``flow/vc_ctrl.sdc``. The same 5 % derate (early 0.95, late 1.05) is set in
the SDC, so that the flow repairs against it, and again in the timing script.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
     - Reason
   * - CLK
     - 100 ns, setup uncertainty 0.5 ns
     - the fastest CLK is 3.99 MHz (250 ns)
   * - MODEI
     - input delay 2 ns (min) to 40 ns (max) after either CLK edge
     - MODEI moves on OUT's fall after each toggle
   * - HOLD
     - false path
     - asynchronous reset, released while CLK is stopped. The release reaches the count through
       the reset synchroniser, whose recovery and removal checks are timed.
   * - READY
     - output delay 20 ns (max) and 0 ns (min), 20 fF load
     - READY is taken in the CLK domain

Results
-------

The figures below come from ``signoff sim signoff/vitalclock.toml ctrl_tb ctrl_flow --corner tt
-j 2`` on commit 9bfe8b2. Timing is that of the routed layout with the parasitics extracted by
the flow (OpenRCX), with one Liberty corner loaded in each OpenSTA session and the 5 % derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Limit
   * - Worst setup slack (ns)
     - 9.498
     - 9.505
     - at least 0
   * - Worst hold slack (ns)
     - 0.294
     - 0.124
     - at least 0
   * - Worst recovery slack (ns)
     - 98.655
     - 99.155
     - counted as setup
   * - Worst removal slack (ns)
     - 0.723
     - 0.291
     - counted as hold

- The worst setup path is the MODEI input into ``mode_meta``, whose constraint puts its arrival at
  90 ns. Register paths have at least 97.9 ns of slack.
- The worst hold paths are the shifts of the reset synchroniser and of the MODEI synchroniser. The
  flow added no hold buffer.
- The routed design after fill has no routing DRC violation (``drt::check_drc`` on
  ``6_final.odb``) and no antenna violation, so ``violations`` is 0. The flow's KLayout DRC
  (``make drc``) is not run.
- The design has 52 cells besides the fillers, 14 of them flip-flops, with 1,069 um² of cell
  area in the core of 9,435 um² (11 %).
- The flow took 62 s of wall time and 74 s of CPU on 2 threads, on a machine shared with other
  runs. The ``signoff sim`` run of both benches together took 78 s of wall time and 103 s of CPU,
  and ``ctrl_tb`` alone takes 12 s.

Verification
------------

``ctrl_tb`` (``python3 rtl/ctrl_tb.py``) runs two Icarus benches and prints ``failures`` and
``x_outputs``. ``make ctrl`` runs it and ``flow/run.py`` outside ``signoff``, into ``build/ctrl_tb``
and ``build/flow``.

The self-checking bench ``rtl/ctrl_tb.sv`` clocks vc_ctrl from the model ``model/vitalclock.sv``
at its typical parameters, with the model's HOLD and MODEI. It drives EN and MODE from a 32-bit
LFSR with a fixed seed, at random phases, in 160 steps after a power-up with EN high in
performance mode. The steps are mode changes left to complete, mode changes cut short by the
next step, MODE pulses shorter than a CLK period, and EN-low pulses of up to about 20 us (which stop
CLK), some with a MODE change during hold or shortly after EN rises. The bench keeps its own
account of READY from the rules above, applied to MODEI as sampled at each rising edge, and
counts a failure when:

- READY differs from that account 5 ns after any CLK edge, which checks both counts, the edge
  where READY falls on a change, and that READY holds between rising edges;
- READY changes more than 5 ns after a rising edge and more than 1 ns after HOLD's rise;
- READY is high while HOLD is high, or not low 1 ns after HOLD rises;
- a coverage bin below stays under its minimum, or READY fails to rise within 150 us.

The planted fault ``ctrl_sync`` (``tests/faults/ctrl_sync.patch``) cuts the MODEI synchroniser to
one flop, and must fail ``ctrl_bench``.

The run of commit 9bfe8b2 above, with the model of commit b31a9d4 at its typical parameters,
simulated 2.82 ms with 4,601 rising CLK edges and gave no failure. Its coverage was the
following.

.. list-table::
   :header-rows: 1

   * - Case
     - Performance
     - Voice-detect
     - Minimum
   * - Complete counts after HOLD
     - 15
     - 16
     - 3 each
   * - Complete counts after a MODEI change (new mode)
     - 20
     - 26
     - 3 each
   * - READY falls on a MODEI change (new mode)
     - 28
     - 21
     - 3 each
   * - Counts restarted by a MODEI change (new mode)
     - 33
     - 39
     - 3 each
   * - Counts stopped by HOLD
     - 4
     - 5
     - 1 each
   * - READY falls on HOLD
     - 27 in all
     -
     - 3
   * - Counts after HOLD in a mode changed during hold
     - 14 in all
     -
     - 3
   * - MODEI pulses of one CLK period, seen as two changes
     - 13 in all
     -
     - 3
   * - MODEI pulses between two rising edges, not seen
     - 11 in all
     -
     - none

The stimulus gave 42 MODE pulses shorter than a CLK period and 37 EN-low pulses. With edits of
``rtl/vc_ctrl.sv`` in a copy and the same model, a one-flop synchroniser gave 205 failures, READY
one edge late 154, one edge early 155, and a two-stage reset synchroniser 32. In ``signoff run
--only faults`` on a copy of commit 5567561 that lists ``ctrl_sync`` alone, the fault was caught
by ``ctrl_bench`` with 205 failures.

The reset test ``rtl/ctrl_reset_tb.sv`` drives vc_ctrl alone, with every register unknown at the
start. HOLD rises 1 ns after time 0, CLK stays stopped for 1 us of hold and then runs at
3.072 MHz through both modes, a mode change, HOLD with CLK running and HOLD at a CLK edge with a
MODE change. READY is sampled 1 ns after each HOLD, 5 ns after every CLK edge and on each of its
changes, and ``x_outputs`` counts the samples where it is X or Z. The test stops with an error
unless READY rose the five times that the sequence must give. In the run above it gave
``x_outputs = 0`` from 785 samples of READY, on the RTL and on the routed netlist.

The kit's Verilog cell models (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog``) load in
Icarus with warnings only, for the ``ifnone`` edge paths of some specify blocks. ``flow/run.py``
runs both benches on the routed netlist (``6_final.v``) with these models, which have zero delays,
and exits with an error if either fails.

In the transistor benches
-------------------------

vc_top holds vc_ctrl beside the analog blocks, and each whole-circuit deck includes one of its two
views from ``cells/``.

- ``vc_ctrl.spice`` runs the RTL in Icarus through ngspice's d_cosim. A kit buffer on each input
  feeds a bridge that samples at half the supply, and a kit buffer drives READY. ``make`` compiles
  ``build/ctrl/vc_ctrl.vvp`` before the sign-off. ``modechg`` uses this view at every corner, and
  its own row ``ready_count`` checks that READY rises just after the 20th rising CLK edge after
  MODEI's last fall and falls just after the 3rd after MODEI's rise.
- ``vc_ctrl_pins.spice`` has the same input buffers and a kit buffer holding READY low. Every
  other bench uses it, because the bridges cost a run about 40 % more CPU time
  (``doc/failures.rst``).

vc_ctrl's own supply current is therefore in no sign-off bench. The synthesised netlist of commit
7c6859f's RTL, simulated as kit cells at tt in a bench outside the sign-off, drew 1.02 uA while
counting and 0.71 uA after READY at 3.072 MHz, which takes the IP over the specification's 25 uA
(``ctrl_current`` in ``signoff/pending``, and the datasheet).
