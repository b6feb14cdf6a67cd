Long runs outside CI
====================

These runs are too long for CI. Each has a make target, and its results are kept here, failures
too. Every figure below is from the schematic unless it says otherwise.

Crossings of the ranges
-----------------------

``make crossings`` runs the block benches ``bias``, ``bias_ramp``, ``comp`` and ``tff`` from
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

All four block benches ran at the six crossings in one ``make crossings`` run
(``signoff sim benches/long/crossings.toml bias bias_ramp comp tff``) on commit 6b7f5dd, whose
vc_bias, vc_comp and vc_timing are those of the sign-off (vc_bias with its merged units). The
configuration simulates every block from its schematic. ``tff`` ran again on commit bd2104d,
after the clock input's pull-up in vc_tff was weakened (``doc/failures.rst``). The runs shared the machine with other simulations at a lower
priority, so their wall times (about 21 minutes for ``bias``, 8 for ``bias_ramp``, 5 for ``comp``
and 3 for ``tff``) are not CPU times. ``bias`` was then the bench with the 20 us pseudo-transient
and the EN-low pulses. No run stopped and no log holds an error.

.. list-table:: ``bias`` and ``bias_ramp`` at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - pm voice-detect (deg)
     - pm performance (deg)
     - start_us (us)
     - rearm_ok
     - bias_ramp start_us (us)
     - VDD at BIASOK, 100 us ramp (V)
   * - ss_1v3_cold
     - 60.3
     - 61.7
     - 0.94
     - 1
     - 0
     - 0.910
   * - ff_1v1_hot
     - 69.0
     - 70.3
     - 0.85
     - 1
     - 0
     - 0.550
   * - ss_bcs_1v1_cold
     - 61.6
     - 63.0
     - 1.07
     - 1
     - 0
     - 0.481
   * - ss_bcs_1v3_cold
     - 56.4
     - 57.8
     - 0.77
     - 1
     - 0
     - 0.946
   * - ff_wcs_1v1_hot
     - 71.8
     - 72.9
     - 0.98
     - 1
     - 0
     - 0.550
   * - ff_wcs_1v3_hot
     - 68.1
     - 69.4
     - 0.79
     - 1
     - 0
     - 0.650

Every phase margin holds the 45 ° limit and the plan's 55 ° aim. The lowest, 56.4 ° at
ss_bcs_1v3_cold in voice-detect mode, is 2 ° above the previous cells' 54.4 ° there, from the
larger NG MIM. Every start is within 1.1 us of EN or of the 1 us ramp's end.

.. list-table:: ``comp``, ramp A loaded by its pair, VREFC from vc_bias (schematic)
   :header-rows: 1

   * - Crossing
     - td_hi, td_lo (ns)
     - Threshold hi, lo (mV)
     - Start voltage hi, lo (mV)
     - Ichg hi, lo (uA)
     - Comparator current hi, lo (uA)
   * - ss_1v3_cold
     - 5.90, 20.4
     - 15.6, 12.6
     - 1.20, -0.77
     - 3.08, 0.714
     - 12.4, 2.68
   * - ff_1v1_hot
     - 3.95, 9.07
     - 13.8, 7.57
     - 1.46, -0.50
     - 3.19, 0.743
     - 13.3, 3.05
   * - ss_bcs_1v1_cold
     - 6.59, 21.2
     - 21.1, 16.5
     - 1.88, -0.69
     - 3.06, 0.739
     - 11.3, 2.58
   * - ss_bcs_1v3_cold
     - 5.53, 17.4
     - 20.0, 15.7
     - 1.06, -0.96
     - 3.48, 0.881
     - 13.4, 3.10
   * - ff_wcs_1v1_hot
     - 2.99, 5.20
     - 7.70, 3.12
     - 1.53, -0.40
     - 2.85, 0.629
     - 12.5, 2.81
   * - ff_wcs_1v3_hot
     - 2.09, 1.99
     - 6.23, 1.36
     - 1.35, -0.60
     - 3.27, 0.726
     - 15.0, 3.56

The comparator works at every crossing. Its delay misses the plan's budgets of 5 ns and 20 ns at
the cold crossings (up to 6.59 ns and 21.2 ns at ss_bcs_1v1_cold), where the devices are slowest.
These are budgets of the plan, not limits, and drift at the locked corners holds. Every ``tff``
row (toggle, hold, mode and watchdog) was met at all six crossings, with both the previous and the
present clock input.

Settling 60 us after EN
-----------------------

``startup`` and ``modechg`` judge every period from 20 us after their event against the mean of
the last three periods of the run, so a slow drift of the frequency beyond the run would pass.
``make settle60`` runs ``benches/long/settle60.sp``, an EN step in each mode followed to 60 us
plus four periods, and compares the frequency over three periods from 20 us after EN with the
same over three periods from 60 us. It ran once at the three corners on commit bd2104d
(vc_comp and vc_timing extracted), beside other simulations, in 22, 21 and 31 minutes of wall
time (tt, slow_cold, fast_hot). At fast_hot both runs take a 0.5 ns step, because a first run on
commit 6b7f5dd stopped at 47.5 us of the performance-mode run at 1 ns (``doc/failures.rst``).

.. list-table:: Frequency 20 us and 60 us after EN (MHz), and the change between them
   :header-rows: 1

   * - Corner
     - Performance, 20 us
     - Performance, 60 us
     - Change (%)
     - Voice-detect, 20 us
     - Voice-detect, 60 us
     - Change (%)
   * - tt
     - 3.0248
     - 3.0249
     - 0.0053
     - 0.76912
     - 0.76915
     - 0.0036
   * - slow_cold
     - 2.4896
     - 2.4903
     - 0.0260
     - 0.63329
     - 0.63341
     - 0.0183
   * - fast_hot
     - 3.7190
     - 3.7190
     - -0.0003
     - 0.95313
     - 0.95312
     - -0.0001

Every change is within 0.1 %, so the final value of the settling rows stands. The largest, at
slow_cold, is the tail of VREF and VREFC settling through the divider and filter. The frequency
3 us after EN, where ``osc`` and ``drift`` measure, is still 0.35 % below the 20 us value at
slow_cold in performance mode (2.4809 against 2.4896 MHz). The same runs on commit 6b7f5dd,
before the clock input of vc_tff changed, gave changes within 0.001 % of these at tt and
slow_cold.

Mismatch
--------

``make mismatch300`` runs ``osc_mc`` at tt with 300 samples (fixed seeds, the sign-off's 30 among
them) and prints the frequency sigma with its 95 % interval, and the duty cycle's spread
(``python3 -m meas.mismatch``). It ran to its end on commit bd2104d, with vc_comp and
vc_timing extracted, beside other simulations at a higher priority (1.2 to 3.8 minutes of wall
time a sample). It ran again on commit 0f74aaf, whose cells and bench are the same, on three
cores at the lowest priority beside other simulations (2 hours 33 minutes of wall time, 404 CPU
minutes), and gave every figure below to the last digit. ``doc/mismatch.png`` is drawn from that
run.

.. list-table:: ``osc_mc`` at tt, performance mode, 300 samples (extracted core)
   :header-rows: 1

   * - Figure
     - Value
   * - Mean frequency
     - 3.0232 MHz (2.9539 to 3.0850 over the samples)
   * - sigma/mean
     - 0.808 %, 95 % interval 0.748 to 0.879 %
   * - Duty cycle, mean
     - 49.88 %
   * - Duty cycle, mean ± 3 sigma
     - 49.39 to 50.36 % (limit 47 to 53 %)
   * - Duty cycle, lowest and highest sample
     - 49.46 and 50.27 %

The frequency sigma holds the 1.0 % limit with its whole interval, and misses the plan's aim of
0.75 % by a little. The sign-off's 30 samples of the same commit gave 0.795 %. Every sample stays
above the typical corner's lower limit of 2.918 MHz, and the duty cycle keeps more than 2.6
points to either limit at three sigma.

``make mismatch-budget`` runs 30 samples with mismatch drawn in one block at a time (``mm_ok=0``
on every kit device of the other blocks, in a copy of the project under ``build/mismatch``), on
the schematic, and prints each block's sigma. It ran to its end on commit bd2104d, one block after
another with four samples at a time, beside other simulations.

.. list-table:: Frequency sigma/mean at tt, performance mode, mismatch in one block only (schematic)
   :header-rows: 1

   * - Block with mismatch
     - Samples
     - Mean f (MHz)
     - sigma/mean (%)
     - 95 % interval (%)
   * - vc_bias
     - 30
     - 3.1723
     - 0.345
     - 0.27 to 0.46
   * - vc_comp
     - 30
     - 3.1743
     - 0.506
     - 0.40 to 0.68
   * - vc_timing
     - 30
     - 3.1702
     - 0.343
     - 0.27 to 0.46
   * - vc_tff
     - 30
     - 3.1718
     - 0.009
     - 0.008 to 0.013

The sum in quadrature is 0.70 %, against 0.808 % from the 300 samples on the extracted core, so
the four shares account for most of the whole within their spread. The comparator now carries
the largest share. vc_bias fell from 0.71 % in the earlier partial run (17 samples, on the cells
of commit e1fb538) to 0.35 %, further than the 0.47 % that the kit's formula predicted for the
copy into R at four times its area. The mean frequency on the schematic is about 5 % above the extracted core's,
because R is centred on the extracted ramps (``doc/failures.rst``). The comparator's pairs and
load are the next terms to grow if the 0.75 % aim is to be reached.

The budget below was computed by hand from the kit's coefficients before any of these runs, and is kept as it was.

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
slow_cold from ``benches/long/long.toml``, which simulates vc_comp and vc_timing from their
extracted layout, as the sign-off does. Each ramps the supply from zero with EN high in
performance mode and measures the frequency 20 us after VDD reaches 99 %.

The 1 ms ramp ran once to its end, with ``signoff sim benches/long/long.toml ramp_1ms --corner
slow_cold`` on commit bd2104d, in 6,300 s of ngspice's analysis time on one thread (105 minutes
of wall time, at normal priority beside lower-priority runs). The deck stops every 100 us to
print its time and write what it has. The first 700 us, with the supply below 0.77 V, took
2,400 s, and the 225 us after CLK started about 14.7 s a simulated microsecond. The first CLK
edge came at 820.8 us, at a supply of 0.903 V, and CLK ran from there on at the slow_cold period.
20 us after the supply reached 99 %, the worst period was within 0.061 % of the final frequency,
2.4907 MHz, which is within 0.03 % of the 2.4903 MHz that ``settle60`` gives 60 us after an EN
step at the same corner.

The 100 us ramp ran once, with ``signoff sim benches/long/long.toml ramp_100us --corner
slow_cold`` on a scratch copy of the cells of commit 58cf243, when ``long.toml`` still simulated
every block from its schematic, beside other simulations, in 2,166 s of CPU (125 us in all). The
first full-swing edge came at 82.8 us, at a supply of 0.911 V, and CLK ran from there on. 20 us
after the supply reached 99 %, the worst period was within 0.109 % of the final frequency,
2.6125 MHz (schematic, about 5 % above the extracted core at that corner, as in the mismatch runs
above). It has not been rerun on the present cells.
