Headroom at the extremes
========================

The margins below come from the operating points of the block benches (schematic), read while
the blocks were designed: ``bias`` for the current generator and ``comp`` for the comparator and
the mirror outputs, with ramp A held at VREFC. They are not re-measured by CI. The comparator's figures were taken with the previous vc_bias
(the NMOS-input OTA driving VBP), so its bias currents may differ slightly from the present ones. A margin is the
device's VDS (or VSD) less its saturation voltage from the model.

Current generator (``bias``)
----------------------------

The figures below come from the operating point of the ``bias`` bench's circuit (schematic,
performance mode), taken from a pseudo-transient, with the vc_bias that has the PMOS-input OTA.
The OTA drives NG, the sink draws 4/3 Iref out of the diode-connected reference, and NG sits
well inside the OTA's output range at every corner. The OTA tail keeps at least 0.28 V across it,
even at slow_cold. The OTA's systematic offset comes from its NMOS mirror, whose output (NG) sits
0.1 to 0.2 V above its diode side.

.. list-table::
   :header-rows: 1

   * - Item
     - slow_cold
     - tt
     - fast_hot
   * - Iref (uA)
     - 0.875
     - 1.041
     - 1.235
   * - VBP (V)
     - 0.593
     - 0.746
     - 0.911
   * - VBPC (V)
     - 0.440
     - 0.582
     -
   * - NG (V)
     - 0.363
     - 0.315
     - 0.266
   * - OTA tail VSD (V)
     - 0.28
     - 0.39
     -
   * - OTA offset, VR less VREF (mV)
     - -2.4
     - -3.0
     - -4.8
   * - vc_bias supply current (uA)
     - 3.22
     - 3.96
     - 4.78

VREF's time constant is about 0.35 us at slow_cold. While the preset runs, the precharge
string drives VREF and VREFC, so the time constant only sets how fast VREF recovers from a
disturbance after the preset.

Comparator and mirror outputs (``comp``)
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Budget
   * - Tail VSD / Vdsat, slow_cold, performance mode (V)
     - 0.295 / 0.107
     - saturated
   * - Steering switch VSD, slow_cold (mV)
     - 0.5 to 0.8
     - a few mV
   * - Input pair VSD / Vdsat, slow_cold (V)
     - 0.46 / 0.094
     - saturated
   * - Tail margin, ss, 1.1 V, -20 C with bcs passives (V)
     - 0.18
     - saturated
   * - VDD less ramp at the trip, slow_cold (V)
     - 0.715
     -
   * - Mirror unit VSD / Vdsat, slow_cold (V)
     - 0.190 / 0.130
     - saturated
   * - Mirror unit spare, ss with bcs passives (mV)
     - 54
     - above 0
   * - Output cascode VSD / Vdsat, slow_cold (V)
     - 0.525 / 0.101
     - saturated
   * - Idle-pair leakage, fast_hot, voice-detect mode
     - 0.17 nA, 0.012 % of the stage current
     - 0.1 %
   * - Reset switch leakage, fast_hot, ramp at VREFC (nA)
     - 1.36
     - 0.7, missed

The mirror output is unbalanced: the cascode has far more room than the unit. A VBPC about
0.15 V lower would share it evenly. The reset switch's leakage misses its budget, and the switch
width is a compromise with the 2 mV start-voltage budget (see ``doc/failures.rst``).
