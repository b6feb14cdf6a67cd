Headroom at the extremes
========================

The margins below come from the operating points of the block benches (schematic), read while
the blocks were designed: ``bias`` for the current generator and ``comp`` for the comparator and
the mirror outputs, with ramp A held at VREFC. They are not re-measured by CI, and the comparator's figures were taken with a draft of
vc_bias that differs from the final one in its start-up and device comments only. A margin is the
device's VDS (or VSD) less its saturation voltage from the model.

Current generator (``bias``)
----------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - slow_cold
     - tt
     - fast_hot
   * - VBP (V)
     - 0.59
     -
     - 0.91
   * - OTA load (PMOS) margin (V)
     - 0.39
     -
     - 0.21
   * - OTA input device margin (V)
     - 0.34
     -
     - 0.43
   * - OTA tail margin (V)
     - 0.06
     -
     - 0.21
   * - Reference unit VSD / Vdsat (V)
     - 0.21 / 0.13
     - 0.26 / 0.15
     - 0.31 / 0.18
   * - Reference cascode VSD / Vdsat (V)
     - 0.50 / 0.10
     - 0.52 / 0.12
     - 0.53 / 0.14

The OTA tail at slow_cold is the tightest margin of the block. VREF's time constant is 0.35 us at
slow_cold (2.32 Mohm of tap resistance and 152 fF).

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
