Long runs outside CI
====================

These runs are too long for CI. Each has a make target, and its results are kept here, failures
too. Every figure below is from the schematic unless it says otherwise.

Crossings of the ranges
-----------------------

``make crossings`` runs the block benches ``bias``, ``comp`` and ``tff`` from
``benches/long/crossings.toml`` at the crossings that the specification's ranges allow beside the
three locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_1v3_cold
     - ss
     - 1.3
     - -20
     - wcs
   * - ff_1v1_hot
     - ff
     - 1.1
     - 85
     - bcs
   * - ss_bcs_1v1_cold
     - ss
     - 1.1
     - -20
     - bcs
   * - ss_bcs_1v3_cold
     - ss
     - 1.3
     - -20
     - bcs
   * - ff_wcs_1v1_hot
     - ff
     - 1.1
     - 85
     - wcs
   * - ff_wcs_1v3_hot
     - ff
     - 1.3
     - 85
     - wcs

The ``comp`` and ``tff`` runs below were made one bench and one crossing at a time with
``signoff sim benches/long/crossings.toml BENCH --corner NAME`` on commit 81a0af7, that is with the
previous vc_bias (NMOS-input OTA) and the previous vc_tff (113 devices). They have not been rerun
with the present cells.

.. list-table:: ``comp``, ramp A loaded by its pair, VREFC from vc_bias
   :header-rows: 1

   * - Crossing
     - td_hi (ns)
     - td_lo (ns)
     - Threshold hi, lo (mV)
     - Start voltage hi, lo (mV)
     - Ichg hi, lo (uA)
     - Comparator current hi, lo (uA)
   * - ss_1v3_cold
     - 6.22
     - 20.6
     - 14.1, 11.8
     - 1.12, -0.95
     - 2.67, 0.672
     - 11.0, 2.59
   * - ff_1v1_hot
     - 3.58
     - 7.22
     - 9.89, 5.07
     - 0.90, -0.72
     - 2.68, 0.682
     - 12.0, 3.02
   * - ss_bcs_1v1_cold
     - 7.00
     - 22.2
     - 20.0, 15.9
     - 1.88, -0.84
     - 2.79, 0.702
     - 10.1, 2.42
   * - ss_bcs_1v3_cold
     - 5.63
     - 17.5
     - 19.0, 14.9
     - 1.24, -1.13
     - 3.32, 0.830
     - 12.9, 3.09
   * - ff_wcs_1v1_hot
     - 1.84
     - 0.71
     - 3.42, 0.34
     - 0.92, -0.60
     - 2.19, 0.559
     - 10.8, 2.70
   * - ff_wcs_1v3_hot
     - 0.74
     - -2.26
     - 1.64, -1.33
     - 0.73, -0.81
     - 2.60, 0.661
     - 13.4, 3.58

The comparator works at every crossing. A negative delay is an early trip, which the clamp's
static offset gives on purpose. The delay misses the plan's budgets of 5 ns and 20 ns at the cold
crossings with bcs passives (7.0 ns and 22.2 ns), where Iref is highest but the devices are
slowest. These are budgets of the plan, not limits, and drift at the locked corners holds.

Every ``tff`` row (toggle, hold, mode and watchdog) was met at all six crossings, at 115 to 129 s
of CPU a run.

``bias`` with the OTA-driven vc_bias and both supply ramps at a 2 ns maximum step ran at the five
other crossings in one ``signoff sim benches/long/crossings.toml bias`` run on the cells of commit
86c03bf, before the copy into R was enlarged and the MIM on NG raised to 4 pF (commit 58cf243),
five runs at a time beside other simulations, in 4,115 s of CPU (about 14 minutes a run). No run stopped. Every margin holds the 45 ° limit; the lowest, 54.4 ° at ss_bcs_1v3_cold in
voice-detect mode, is just under the plan's aim of 55 °. The sixth crossing, ss_bcs_1v1_cold, was
run once on the branch that brought the new generator, before the bench's ramp steps were changed:
63.0 ° in voice-detect and 64.8 ° in performance mode, and 0.79 us.

.. list-table:: ``bias`` at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - pm voice-detect (deg)
     - pm performance (deg)
     - start_us (us)
   * - ss_1v3_cold
     - 58.3
     - 60.1
     - 0.72
   * - ff_1v1_hot
     - 67.8
     - 69.3
     - 0.68
   * - ss_bcs_1v3_cold
     - 54.4
     - 56.3
     - 0.59
   * - ff_wcs_1v1_hot
     - 70.6
     - 72.0
     - 0.77
   * - ff_wcs_1v3_hot
     - 66.7
     - 68.3
     - 0.62

The crossings have not been rerun on the present cells. A start was made on a scratch copy of
commit 58cf243 while the clean-clone run of ``.ci/run`` used all cores, at the lowest priority,
and each ``bias`` run reached the 30-minute limit of ``signoff sim`` with under two minutes of
CPU, so it gave no figure. At the three locked corners the present vc_bias gives 64.5 to 66.3 °
(``doc/failures.rst``), 1.7 to 3.0 ° above the previous cells, which suggests but does not show
that the crossings hold too.

Mismatch
--------

``make mismatch300`` runs ``osc_mc`` at tt with 300 samples and prints the frequency sigma with
its 95 % interval, and the duty cycle's spread (``python3 -m meas.mismatch``). It has not been
run. The 30 sign-off samples took 6,086 s of CPU on the present cells (5.2 us a run, beside other
simulations), so 300 samples need about 17 hours of CPU.

``make mismatch-budget`` runs 30 samples with mismatch drawn in one block at a time (``mm_ok=0``
on every kit device of the other blocks, in a copy of the project under ``build/mismatch``), on
the schematic, and prints each block's sigma. It ran once, on the cells of the sign-off
(unchanged since commit e1fb538), with the four blocks side by side and two samples at a time
each, beside other simulations, and was ended after 50 minutes, when 16 or 17 of the 30 samples
of each block had finished. The figures below are computed from the finished samples (their
``post.log``), with the 95 % interval of a sigma from that many samples.

.. list-table:: Frequency sigma/mean at tt, performance mode, mismatch in one block only
   :header-rows: 1

   * - Block with mismatch
     - Samples
     - Mean f (MHz)
     - sigma/mean (%)
     - 95 % interval (%)
   * - vc_bias
     - 17
     - 3.1810
     - 0.712
     - 0.53 to 1.08
   * - vc_comp
     - 16
     - 3.1777
     - 0.479
     - 0.35 to 0.74
   * - vc_timing
     - 16
     - 3.1769
     - 0.316
     - 0.23 to 0.49
   * - vc_tff
     - 16
     - 3.1784
     - 0.008
     - 0.006 to 0.012

The sum in quadrature is 0.92 %, against 1.07 % from the sign-off's 30 samples on the extracted
core (95 % interval 0.85 to 1.43 %), so the four shares account for the whole within their
spread. vc_bias carries the largest share and vc_comp the next, while the computed budget below
had the mirror units of vc_timing first: it underrates the current generator (R, the copy into
R, the OTA's offset) and the comparator, and overrates the mirror outputs. The mean frequency on
the schematic is about 5 % above the extracted core's 3.028 MHz, because R is centred on the
extracted ramps (``doc/failures.rst``).

Since that run, the copy into R in vc_bias has four times its area at the same W/L
(``doc/failures.rst``). By the kit's formula and the operating point at tt, that takes its share
from 0.59 % to 0.29 % and the vc_bias share from about 0.70 % to 0.47 %, which with the other
three shares above gives 0.74 %. The sign-off's 30 samples on the extracted core gave 0.863 %
(95 % interval 0.69 to 1.16 %) with the new copy, first with ``signoff sim`` on a scratch copy of
the cells and then, with the same samples and figure, in the clean-clone run of ``.ci/run`` on
commit e3447e5. The per-block budget has not been rerun on the present cells.

The budget below was computed by hand from the kit's coefficients before that run, and is kept as it was.

.. list-table::
   :header-rows: 1

   * - Term
     - Per device
     - Share of f sigma (%)
   * - Mirror units, 3 in the copy into R against 8 in each output (2 um by 4 um, moderate inversion)
     - 0.78 mV, about 0.9 % of the unit current
     - 0.6
   * - Comparator input pairs, two pairs averaged (8 um by 0.35 um halves, 16 um a device)
     - 0.93 mV
     - 0.2
   * - OTA input pair (4 um by 4 um) and its NMOS mirror load (2 um by 8 um)
     - 0.55 mV and 0.98 mV
     - 0.2
   * - Comparator load pair, counted whole
     - 1.4 mV
     - 0.2
   * - rppd R and the MIM ramps
     - 
     - under 0.1

The sum in quadrature is about 0.7 %, against the 0.995 % that 30 samples gave with the first
circuit, so the computed budget misses a term or underrates the mirror's share.

Long supply ramps
-----------------

``make longruns`` runs ``benches/long/ramp_100us.sp`` and ``benches/long/ramp_1ms.sp`` at
slow_cold from ``benches/long/long.toml``, which simulates every block from its schematic. Each
ramps the supply from zero with EN high in performance mode and measures the frequency 20 us
after VDD reaches 99 %.

The 100 us ramp ran once, with ``signoff sim benches/long/long.toml ramp_100us --corner
slow_cold`` on a scratch copy of the cells of commit 58cf243, beside other simulations, in
2,166 s of CPU (17 s a simulated microsecond, 125 us in all). The first full-swing edge came at
82.8 us, at a supply of 0.911 V, and CLK ran from there on. 20 us after the supply reached
99 %, the worst period was within 0.109 % of the final frequency, 2.6125 MHz (schematic, about
5 % above the extracted core at that corner, as in the mismatch runs above).

The 1 ms ramp has not been run. CLK ran for the last 42 us of the 100 us run. Taking those at
about 30 s of CPU a microsecond, as in the other whole-circuit runs, leaves about 11 s a
microsecond for the first 83 us, before CLK starts. The 1 ms ramp reaches 0.911 V at 828 us, so
the same rates give about 15,000 s, or 4 hours, of CPU on one thread.
