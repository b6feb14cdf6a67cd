vitalclock datasheet
====================

vitalclock is a dual-rate relaxation oscillator IP on IHP SG13G2 (sg13_lv devices, 1.2 V). It
clocks the second-order audio delta-sigma modulator of a MEMS microphone interface at 3.072 MHz
in performance mode and 768 kHz in voice-detect mode, from its own reference and with no clock
from the host. It is untrimmed. READY tells the modulator when the clock has run long enough in
its present mode to be used.

- 3.072 MHz and 768 kHz, selected by MODE, taken at the next half period
- within 5 % of target at typical, and within 3 % of each corner's own 1.2 V, 27 C frequency over
  1.1 to 1.3 V and -20 to 85 C
- 24.6 uA in performance mode and 8.8 uA in voice-detect mode at typical without the logic,
  which adds up to 1 uA (see Supply current), and about 11 nA in standby
- first full-swing CLK edge within about 2 us of EN, and no shortened pulse on a mode change or a
  disable
- READY 80 CLK cycles after a start or a change to performance mode, 20 cycles in voice-detect
  mode

Block diagram
-------------

::

                           VREF
    ┌──ENI──► vc_bias ──────┬──────────────────────────┐
    │         divider, OTA, │ VBP, VBPC                │ VBT, VREFC
    │         rppd, start-up▼                          ▼
    │           │       vc_timing                   vc_comp ──OUT──┐
    │           │       2 mirror outputs, 2 MIM,    pair A, pair B, │
    │         BIASOK    reset switches ─RAMPA/B──►  shared load,    │
    │           │           ▲ RSTA/B, MODEI         2nd stage       │
    │           ▼           │                          ▲ SELA/B     ▼
    └──────────────────── vc_tff: toggle flip-flop, mode register, hold, watchdog ──► CLK
    EN, MODE ───────────►       │ HOLD, MODEI
                                └──────► vc_ctrl (logic) ──► READY

A rhigh divider sets VREF = 0.35·VDD, and an OTA forces it across an rppd resistor R, so the
reference current is VREF/R. Cascoded PMOS mirrors charge two MIM capacitors with m times that
current, so each half period is R·C/m plus the comparator's delay, and the supply and the divider
ratio cancel. One comparator with two tail-steered PMOS input pairs watches both ramps, and only
the pair of the charging ramp carries tail current. A toggle flip-flop clocked by the
comparator's rising edge selects the ramp, the tail and the resets, and drives CLK. MODE scales
the charging current and both comparator stages by four, and is re-timed on the comparator's
falling edge, so every half period runs in one mode. vc_ctrl is synthesised logic clocked by CLK.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.1 to 1.3 V
   * - EN
     - input
     - High runs the oscillator. Low stops CLK low at its next fall and leaves only standby
       current.
   * - MODE
     - input
     - 1 for 3.072 MHz (performance), 0 for 768 kHz (voice-detect). Taken at the next half period.
   * - CLK
     - output
     - The clock, 50 % duty cycle. Low in standby.
   * - READY
     - output
     - High once CLK has run 80 cycles (performance) or 20 cycles (voice-detect) since the last
       start or mode change. Low in standby.

Operating conditions
--------------------

Every figure below was simulated in these conditions, which the benches set up.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.1 to 1.3 V, fed through 10 ohm with 100 pF on VDD
   * - Temperature
     - -20 to 85 C
   * - EN and MODE
     - driven by a kit buffer (sg13g2_buf_1) with 1 ns input edges
   * - CLK load
     - a kit clock buffer (sg13g2_buf_2, with 20 fF behind it) and 50 fF
   * - READY load
     - a kit buffer (sg13g2_buf_1) and 20 fF

The sign-off corners are tt (1.2 V, 27 C), slow_cold (ss, 1.1 V, -20 C, passives wcs) and
fast_hot (ff, 1.3 V, 85 C, passives bcs).

Electrical characteristics
--------------------------

The table holds every row of the sign-off, with the least and greatest value over the corners at
which the row is judged and the value at tt. Its source is named above it. Each figure comes from
the whole circuit, or the block that the row names, with vc_comp and vc_timing extracted from
their layout (capacitance only) and vc_bias and vc_tff as schematics. The model rows compare the
real-number model with that circuit, and the logic rows come from Icarus and the stock flow.

.. include:: datasheet_table.rst

Supply current
~~~~~~~~~~~~~~

The supply-current rows come from the ``osc`` bench, in which vc_ctrl is a pin view: its kit
input buffers are there, its logic is not. vc_ctrl's synthesised netlist, simulated as kit cells
at tt outside the sign-off, draws the current below on top of those rows. With its logic the IP
misses the specification's 25 uA in performance mode, and its 9 uA in voice-detect mode while
vc_ctrl counts. This is listed in ``signoff/pending``
(``ctrl_current``) and is not yet mended.

.. list-table::
   :header-rows: 1

   * - vc_ctrl at tt
     - Performance, 3.072 MHz (uA)
     - Voice-detect, 768 kHz (uA)
   * - While counting
     - 1.02
     - 0.26
   * - After READY
     - 0.71
     - 0.18

Mismatch
~~~~~~~~

The sign-off holds the frequency sigma over 30 samples. The figures below come from 300 samples
of the same bench (``osc_mc``, performance mode, tt, fixed seeds), run with ``make mismatch300``
on commit 0f74aaf, whose analog cells are those of this release (``doc/long_runs.rst``). The
benches have since gained vc_ctrl's input buffers, which moved the ``osc`` frequency at tt by
less than 0.01 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Min
     - Typ
     - Max
     - Unit
   * - Frequency over the samples
     - 2.9539
     - 3.0232
     - 3.0850
     - MHz
   * - Frequency sigma/mean, with its 95 % interval
     - 0.748
     - 0.808
     - 0.879
     - %
   * - Duty cycle, mean ± 3 sigma
     - 49.39
     - 49.88
     - 50.36
     - %

Operation
---------

Start-up
~~~~~~~~

::

    EN      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    BIASOK  ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    CLK     ______________________/‾‾‾\__/‾‾\__/‾‾\___/‾‾‾\___/‾‾‾\___ ...
    READY   ____________________________________________ ... ___/‾‾‾‾‾‾
                 |<- bias start ->|<- first edge                  |
                 |<----------- 80 or 20 CLK cycles after hold ---->|

EN starts the current generator. Hold ends when its current is established (BIASOK), the first
ramp is released, and the first full-swing CLK edge follows within the ``first_edge`` rows. The
reference current starts from a preset above its final value and trims down over about 3 us, so
the first half periods are short: in the ``startup`` run at tt behind ``doc/startup.png`` the
shortest CLK high or low time after EN was 38.8 % of the steady period in performance mode and
44.6 % in voice-detect mode, and every half period from the ninth (performance) and the second
(voice-detect) was above 49 %. READY stays low through that time and rises 80 (20) CLK cycles after hold ends, so logic
that waits for READY never sees the short half periods.

.. image:: startup.png

Mode change
~~~~~~~~~~~

::

    MODE    ‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________
    MODEI   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________
    CLK     _/‾\_/‾\_/‾\_/‾‾\___/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/ ...
    READY   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________ ... ______/‾‾‾
                        |    |<- edge 3 ->|               edge 20 |

MODE is taken on the comparator's fall right after a toggle, so the half period in progress ends
in its old mode and the next one runs in the new mode. No CLK pulse is shorter than the
``mode_min_pulse`` row. vc_ctrl samples MODEI through a two-flop synchroniser. Counting rising
CLK edges from the change of MODEI, READY falls just after edge 3 and rises just after edge 80
(performance) or edge 20 (voice-detect). The new frequency is within 2 % of its final value
20 us after the change (``mode_settle``). A MODE pulse shorter than one CLK half period can be
missed by vc_ctrl, and READY then stays high through it (``doc/ctrl.rst``).

.. image:: modechg.png

Disable
~~~~~~~

::

    EN      ‾‾‾‾‾‾‾‾‾‾‾\___________________________________
    CLK     _/‾‾\__/‾‾‾‾‾‾\___________________________________
    READY   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________
                       |<->| CLK's high time completes, then hold

The bias runs on EN or Q, so when EN falls the oscillator goes on until CLK's next fall and then
enters hold. No CLK pulse is shortened (``disable_min_pulse``). Hold resets vc_ctrl, and READY
falls with it. In standby only leakage remains.

Curves
------

Frequency against temperature at 1.1, 1.2 and 1.3 V in both modes, at tt. The run at 1.2 V and
55 C stopped in ngspice and is a gap in the curve (``doc/plots.rst``).

.. image:: freq_temp.png

Frequency spread over 300 mismatch samples at tt, performance mode.

.. image:: mismatch.png

Layout
------

vc_comp and vc_timing are drawn in KLayout Python from the kit's PCells, with common-centroid
input pairs, mirror units and capacitor arrays. vc_bias and vc_tff are schematics, and vc_ctrl
goes through the stock OpenROAD flow (``doc/ctrl.rst``).

.. image:: vc_comp_layout.png

.. image:: vc_timing_layout.png

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Netlist
   * - Electrical table, supply current
     - named above each table
     - extracted vc_comp and vc_timing, schematic vc_bias and vc_tff
   * - Start-up half periods, ``startup.png``, ``modechg.png``, ``freq_temp.png``
     - ``doc/plots.rst``
     - extracted vc_comp and vc_timing, schematic vc_bias and vc_tff
   * - Mismatch, ``mismatch.png``
     - ``doc/long_runs.rst``
     - extracted vc_comp and vc_timing, schematic vc_bias and vc_tff
   * - Model agreement and wander
     - ``doc/model.rst``
     - the real-number model against the circuit above
   * - vc_ctrl timing and current
     - ``doc/ctrl.rst``
     - RTL and routed netlist in Icarus, the flow's timing, kit cells in ngspice
