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
     - 4.20534
     - 3.02809
     - 1.9751
     - 4.00956
     - 2.56734
     - schematic
   * - comparator_resolve_50u (vdiff=5e-05)
     - at most 25 ns
     - 5.72764
     - 4.06951
     - 2.47788
     - 5.3855
     - 3.3794
     - schematic
   * - divider_current
     - at most 0.5 uA
     - 0.3078946
     - 0.3080309
     - 0.2530065
     - 0.3372054
     - 0.2464639
     - schematic
   * - park_ramp
     - at most 20 mV
     - 0.001241
     - 0.000921
     - 0.000273
     - 0.00224
     - 0.000634
     - schematic
   * - powerdown_current
     - at most 1 uA
     - 0.10197
     - 0.35879
     - 0.10376
     - 0.09696
     - 0.40618
     - schematic
   * - pump_current (vhold=1.5)
     - at least 20.4 uA
     - 39.9829
     - 57.0919
     - 80.1417
     - 40.4931
     - 75.6997
     - schematic
   * - pump_current (vhold=2.15)
     - at least 20.4 uA
     - 38.3042
     - 55.2412
     - 78.7358
     - 39.0103
     - 74.1414
     - schematic
   * - pump_current (vhold=2.4)
     - at least 20.4 uA
     - 37.564
     - 54.3153
     - 78.1563
     - 38.394
     - 73.4498
     - schematic
   * - well_forward_bias (vhold=1.5)
     - at most 400 mV
     - 176.718
     - 263.735
     - 343.066
     - 176.607
     - 351.096
     - schematic
   * - well_forward_bias (vhold=2.15)
     - at most 400 mV
     - 167.604
     - 244.681
     - 330.251
     - 162.536
     - 333.945
     - schematic
   * - well_forward_bias (vhold=2.4)
     - at most 400 mV
     - 161.601
     - 236.926
     - 321.389
     - 158.916
     - 324.421
     - schematic

signoff's own lines for each row:

- row powerdown_current, met on the schematic: 0.40618 uA (at most 1) at fast_passives_slow; 5 values from 0.09696 to 0.40618
- row comparator_resolve, met on the schematic: 4.20534 ns (at most 25) at slow_hot; 5 values from 1.9751 to 4.2053
- row divider_current, met on the schematic: 0.3372054 uA (at most 0.5) at slow_passives_fast; 5 values from 0.24646 to 0.33721
- row pump_current, met on the schematic: 37.564 uA (at least 20.4) at slow_hot vhold=2.4; 15 values from 37.564 to 80.142
- row park_ramp, met on the schematic: 0.00224 mV (at most 20) at slow_passives_fast; 5 values from 0.000273 to 0.00224
- row well_forward_bias, met on the schematic: 351.096 mV (at most 400) at fast_passives_slow vhold=1.5; 15 values from 158.92 to 351.1
- row comparator_resolve_50u, met on the schematic: 5.72764 ns (at most 25) at slow_hot vdiff=5e-05; 5 values from 2.4779 to 5.7276
