Datasheet curves
================

The datasheet's curves are drawn by ``meas/curves.py`` (matplotlib) from recorded signoff runs,
one make target each. Every run below is a whole-circuit bench of ``signoff/vitalclock.toml`` at
tt, with vc_comp and vc_timing extracted from their layout (capacitance only) and vc_bias and
vc_tff as schematics. The generator takes supply and temperature from each run's deck and log, and
the extracted blocks from the netlists that signoff wrote, and prints them in the plot's title.

.. list-table::
   :header-rows: 1

   * - Plot
     - Generator
     - Run
     - Netlist
   * - ``doc/freq_temp.png``
     - ``python3 -m meas.curves freq-temp build/freqtemp doc/freq_temp.png``
     - ``make freq-temp`` on commit 07971eb
     - vc_comp and vc_timing extracted
   * - ``doc/startup.png``
     - ``python3 -m meas.curves startup build/curves/startup doc/startup.png``
     - ``make startup-plot`` on commit 62d618a
     - vc_comp and vc_timing extracted
   * - ``doc/modechg.png``
     - ``python3 -m meas.curves modechg build/curves/modechg doc/modechg.png``
     - ``make modechg-plot`` on commit 62d618a
     - vc_comp and vc_timing extracted
   * - ``doc/mismatch.png``
     - ``python3 -m meas.curves mismatch build/mismatch/all300 doc/mismatch.png``
     - ``make mismatch300`` on commit 0f74aaf
     - vc_comp and vc_timing extracted

Cells, benches and configuration are the same on commits 07971eb and 62d618a. Commit 0f74aaf has
the same cells and the same ``osc_mc`` bench. The layout views
``doc/vc_comp_layout.png`` and ``doc/vc_timing_layout.png`` are drawn by ``make layout-plots`` and
involve no simulation.

Frequency against supply and temperature
----------------------------------------

``make freq-temp`` runs the ``osc`` bench at tt over -20, 0, 27, 55 and 85 C and 1.1, 1.2 and
1.3 V (``signoff sim signoff/vitalclock.toml osc --corner tt --at temp=-20,0,27,55,85 --at
vdd=1.1,1.2,1.3 -j 2 --out build/freqtemp``). The plot shows both modes, each with the
specification's drift limit of 3 % as a band around its 1.2 V, 27 C value. The 15 runs took 23.2
minutes of wall time on two cores and 42 CPU minutes (2,299 s user and 234 s system), while other
simulations shared the machine.

The run at 1.2 V and 55 C stopped in ngspice with "timestep too small" at 7.71 us, in voice-detect
mode, and gave no frequency. It is left as a gap in the plot, and ``meas.curves`` exits non-zero
until the point is run. The same deck with a maximum step of 0.5 ns in place of 1 ns, run directly
in ngspice, reached the end and gave 3.00583 MHz and 0.76557 MHz, which lie on the curves. The
other 14 points are within 1.6 % of the 1.2 V, 27 C value in both modes. Deviations in the table
are from 3.02297 MHz and 0.76929 MHz.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - Performance mode (MHz)
     - Deviation (%)
     - Voice-detect mode (MHz)
     - Deviation (%)
   * - 1.1
     - -20
     - 3.02493
     - +0.06
     - 0.77062
     - +0.17
   * - 1.1
     - 0
     - 3.01344
     - -0.32
     - 0.76813
     - -0.15
   * - 1.1
     - 27
     - 2.99923
     - -0.79
     - 0.76464
     - -0.60
   * - 1.1
     - 55
     - 2.98584
     - -1.23
     - 0.76097
     - -1.08
   * - 1.1
     - 85
     - 2.97673
     - -1.53
     - 0.75718
     - -1.57
   * - 1.2
     - -20
     - 3.05012
     - +0.90
     - 0.77524
     - +0.77
   * - 1.2
     - 0
     - 3.03940
     - +0.54
     - 0.77277
     - +0.45
   * - 1.2
     - 27
     - 3.02297
     - +0.00
     - 0.76929
     - +0.00
   * - 1.2
     - 55
     - no result
     -
     - no result
     -
   * - 1.2
     - 85
     - 2.99212
     - -1.02
     - 0.76176
     - -0.98
   * - 1.3
     - -20
     - 3.06966
     - +1.54
     - 0.77902
     - +1.27
   * - 1.3
     - 0
     - 3.05934
     - +1.20
     - 0.77657
     - +0.95
   * - 1.3
     - 27
     - 3.04276
     - +0.65
     - 0.77312
     - +0.50
   * - 1.3
     - 55
     - 3.02413
     - +0.04
     - 0.76945
     - +0.02
   * - 1.3
     - 85
     - 3.00609
     - -0.56
     - 0.76565
     - -0.47

Start-up and mode change
------------------------

``doc/startup.png`` shows EN and CLK from 0.5 us before EN rises to 5 us after it, in both modes,
from ``startup_hi.dat`` and ``startup_lo.dat`` of the ``startup`` bench. The first full-swing CLK
edge comes 1.06 us after EN in performance mode and 1.48 us in voice-detect mode. The run took
10.8 minutes of wall time and 10.8 CPU minutes.

``doc/modechg.png`` shows MODE and CLK around the first fall of MODE (4.00 us), which follows
steady performance mode from EN, and around the last rise (37.00 us), which follows steady
voice-detect mode, from ``modechg.dat`` of the ``modechg`` bench. Each window ends before the next
change. The shortest CLK pulse over all six changes is 50.3 % of the performance-mode period. The
run took 12.0 minutes of wall time and 11.9 CPU minutes.
