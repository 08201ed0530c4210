Corner crossings
================

The block benches were run once at the crossings of the specification's ranges, outside CI, by
``make crossings`` (scripts/crossings.py, ``signoff sim`` on each bench at each corner). This file is
written by that script from signoff's values. signoff labels a run 'schematic' when any block in it
is simulated from its schematic; the pump core in these runs is its extraction, the other blocks
their schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - rhigh
     - MIM
     - crossing
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - typical
     - typical
     - slow devices, low supply, hot
   * - fast_lowv_hot
     - ff
     - 1.08 V
     - 85 C
     - typical
     - typical
     - fast devices at the low supply, hot
   * - fast_cold
     - ff
     - 1.32 V
     - 0 C
     - typical
     - typical
     - fast devices, high supply, cold
   * - slow_passives_fast
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - wcs
     - slow_cold with low rhigh and high MIM
   * - fast_passives_slow
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - bcs
     - fast_hot with high rhigh and low MIM

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow_hot
     - fast_lowv_hot
     - fast_cold
     - slow_passives_fast
     - fast_passives_slow
     - netlist
   * - comparator_resolve
     - at most 25 ns
     - 4.61972
     - 3.26104
     - 2.00801
     - 4.28622
     - 2.74662
     - schematic
   * - comparator_resolve_50u (vdiff=5e-05)
     - at most 25 ns
     - 6.78797
     - 4.50466
     - 2.71844
     - 5.76212
     - 3.87003
     - schematic
   * - decision_in_half_period
     - at most 24 ns
     - 22.441
     - 19.0114
     - 11.0151
     - 17.8216
     - 16.8704
     - schematic
   * - decision_in_half_period_50u (vdiff=5e-05)
     - at most 24 ns
     - 24.5847
     - 20.224
     - 11.727
     - 19.2949
     - 17.9835
     - schematic
   * - divider_current
     - at most 0.5 uA
     - 0.3102992
     - 0.3104034
     - 0.2549341
     - 0.3398306
     - 0.24835
     - schematic
   * - park_ramp
     - at most 20 mV
     - 0.00123
     - 0.000958
     - 0.000272
     - 0.00224
     - 0.000661
     - schematic
   * - powerdown_current
     - at most 1 uA
     - 0.09535
     - 0.23709
     - 0.08739
     - 0.0924
     - 0.2576
     - schematic
   * - pump_current (vhold=1.5)
     - at least 20.4 uA
     - 39.9576
     - 56.8846
     - 79.9953
     - 40.5216
     - 75.356
     - layout
   * - pump_current (vhold=2.15)
     - at least 20.4 uA
     - 38.2422
     - 55.0035
     - 78.5757
     - 39.0999
     - 73.7533
     - layout
   * - pump_current (vhold=2.4)
     - at least 20.4 uA
     - 37.4717
     - 54.0541
     - 78.0223
     - 38.4844
     - 73.0389
     - layout
   * - pump_output (vhold=2.4)
     - at least 20.5 uA
     - 37.4717
     - 54.0541
     - 78.0223
     - 38.4844
     - 73.0389
     - layout
   * - well_forward_bias (vhold=1.5)
     - at most 400 mV
     - 154.45
     - 236.276
     - 332.732
     - 205.057
     - 318.232
     - layout
   * - well_forward_bias (vhold=2.15)
     - at most 400 mV
     - 147.676
     - 221.025
     - 318.754
     - 190.274
     - 304.334
     - layout
   * - well_forward_bias (vhold=2.4)
     - at most 400 mV
     - 142.912
     - 214.841
     - 312.271
     - 185.65
     - 296.651
     - layout

signoff's own lines for each row:

- row powerdown_current, met on the schematic: 0.2576 uA (at most 1) at fast_passives_slow; 5 values from 0.08739 to 0.2576
- row comparator_resolve, met on the schematic: 4.61972 ns (at most 25) at slow_hot; 5 values from 2.008 to 4.6197
- row divider_current, met on the schematic: 0.3398306 uA (at most 0.5) at slow_passives_fast; 5 values from 0.24835 to 0.33983
- row park_ramp, met on the schematic: 0.00224 mV (at most 20) at slow_passives_fast; 5 values from 0.000272 to 0.00224
- row comparator_resolve_50u, met on the schematic: 6.78797 ns (at most 25) at slow_hot vdiff=5e-05; 5 values from 2.7184 to 6.788
- row decision_in_half_period, met on the schematic: 22.441 ns (at most 24) at slow_hot; 5 values from 11.015 to 22.441
- row decision_in_half_period_50u, missed on the schematic: 24.5847 ns (at most 24) at slow_hot vdiff=5e-05; 5 values from 11.727 to 24.585, 1 outside
- row pump_output, met: 37.4717 uA (at least 20.5) at slow_hot vhold=2.4; 5 values from 37.472 to 78.022
- row pump_current, met: 37.4717 uA (at least 20.4) at slow_hot vhold=2.4; 15 values from 37.472 to 79.995
- row well_forward_bias, met: 332.732 mV (at most 400) at fast_cold vhold=1.5; 15 values from 142.91 to 332.73
