Design failures
===============

Each note gives what was seen, the cause and the fix. Figures come from the schematic.

Kit buffer wired input first
----------------------------

The divider bench showed the tap stuck at 0 V. The kit's ``sg13g2_buf_4`` lists its output first
(``X A VDD VSS``) and the bench had it the other way round. Every bench now wires kit cells in the
order of their ``.subckt`` line, and the controller netlist is written in that order by name.

Divider 9.5% high
-----------------

The first divider measured 2.655 MOhm in the lower leg against 2.42 MOhm drawn. The rhigh model takes
an effective width of w - 0.08 um, while the symbol's resistance formula uses w - 0.04 um. The legs
are now sized from the simulated resistance of the model.

Divider bench stopped on a measure
----------------------------------

A ``.meas`` with ``par('0.6*vhold/v(tap)')`` becomes a behavioural source inside the circuit and
divided by zero while the tap was discharged in power-down, so the run stopped with 'timestep too
small'. The bench measures v(tap) alone and divides in a parameter measure.

Level shifter fight margin
--------------------------

With the shifter's cross-coupled PMOS at L = 1 um, the pull-down NMOS had only a 2:1 current margin
at slow_cold, 1.08 V, with VOUT at 2.7 V. The PMOS is now L = 2 um, which gives 4:1. The price is a
slower park gate on release (59 ns at slow_cold), which the two-flip-flop release synchroniser
covers.

Operating point of the whole macro
----------------------------------

The first whole-macro run found no operating point: gmin and source stepping failed and the
transient fallback returned NaN on every node. The phase state of the clock driver has two stable
DC solutions and the pump's flying nodes follow whichever is picked. The fixture sets a nodeset on
the two phases in their reset state (p1 low, p2 high), and the operating point then converges.
