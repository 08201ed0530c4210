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
     - 4.20507
     - 3.02754
     - 1.97463
     - 4.00956
     - 2.56694
     - schematic
   * - comparator_resolve_50u (vdiff=5e-05)
     - at most 25 ns
     - 5.7214
     - 4.06962
     - 2.47314
     - 5.3855
     - 3.37904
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
     - 0.10158
     - 0.35539
     - 0.10356
     - 0.09697
     - 0.40174
     - schematic
   * - pump_current (vhold=1.5)
     - at least 20.4 uA
     - 39.9723
     - 56.8883
     - 80.0833
     - 40.5465
     - 75.392
     - schematic
   * - pump_current (vhold=2.15)
     - at least 20.4 uA
     - 38.2333
     - 54.9916
     - 78.6017
     - 39.1165
     - 73.7614
     - schematic
   * - pump_current (vhold=2.4)
     - at least 20.4 uA
     - 37.4763
     - 54.0318
     - 78.015
     - 38.5012
     - 73.064
     - schematic
   * - well_forward_bias (vhold=1.5)
     - at most 400 mV
     - 154.583
     - 236.286
     - 332.419
     - 204.957
     - 318.351
     - schematic
   * - well_forward_bias (vhold=2.15)
     - at most 400 mV
     - 147.659
     - 220.949
     - 318.622
     - 190.248
     - 304.054
     - schematic
   * - well_forward_bias (vhold=2.4)
     - at most 400 mV
     - 143.17
     - 214.721
     - 312.204
     - 185.622
     - 296.751
     - schematic

signoff's own lines for each row:

- row powerdown_current, met on the schematic: 0.40174 uA (at most 1) at fast_passives_slow; 5 values from 0.09697 to 0.40174
- row comparator_resolve, met on the schematic: 4.20507 ns (at most 25) at slow_hot; 5 values from 1.9746 to 4.2051
- row divider_current, met on the schematic: 0.3372054 uA (at most 0.5) at slow_passives_fast; 5 values from 0.24646 to 0.33721
- row pump_current, met on the schematic: 37.4763 uA (at least 20.4) at slow_hot vhold=2.4; 15 values from 37.476 to 80.083
- row park_ramp, met on the schematic: 0.00224 mV (at most 20) at slow_passives_fast; 5 values from 0.000273 to 0.00224
- row well_forward_bias, met on the schematic: 332.419 mV (at most 400) at fast_cold vhold=1.5; 15 values from 143.17 to 332.42
- row comparator_resolve_50u, met on the schematic: 5.7214 ns (at most 25) at slow_hot vdiff=5e-05; 5 values from 2.4731 to 5.7214
