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
transient fallback returned NaN on every node. The phase state, the non-overlap latch and the
comparator's output latch each have two stable solutions, and the pump's flying nodes float at DC.
A nodeset on the two phases in their reset state (p1 low, p2 high) was tried first and let the
phases converge, but not the latches. The benches that start in power-down now include a set of
initial conditions (all pump nodes and VOUT at VDD, p1 low, the comparator latch reset), and the
benches that start in regulation include the state of a settled tt run. gmin is 1e-11 S in every
run, which took the last corner through.

Isolation box stops the transient
---------------------------------

With the kit's isolbox on each stage, whole-macro runs stopped with 'timestep too small' at the
first packets of a wake-up, naming VOUT, the clock buffer's supply or the isolbox's own diodes. The
run went through with the isolbox removed, and removing the diodes one at a time pinned it on the
capacitance diode between p-well and isolation (dincaparea). That junction is forward biased when a
stage output dips below its input, which happens in every non-overlap gap (see below) and at the
start of a wake-up, and the kit states that the isolbox model is made for reverse bias only. Tighter
and looser tolerances, a smaller maximum step, trapezoidal integration and rshunt all failed at some
corner. The pump core now carries the two junctions as estimated capacitances (200 fF from p-well to
isolation, 50 fF from isolation to substrate, from the isolbox's own area and perimeter figures), and
the forward conduction is not modelled. This stays on the pending list.

Gap conducts backwards
----------------------

While both phases are low, both PMOS of a stage are on and the stage output discharges into the
flying nodes. Stage outputs dip below their inputs by up to 0.85 V and the NMOS drains go 0.5 to
0.9 V below their p-wells (the pump bench's vfwd_mv, 758 mV at fast_hot). Slower rising phase edges
hold the n-well side to 0.44 V at tt but do nothing for the p-well side. The gap is still 1.3 to
1.9 ns at the 10% points, and the row well_forward_bias is listed as missed.

Two packets for each droop
--------------------------

With the strobe at the CLK edge, the decision made at an edge could not see the packet launched by
the same edge, so every droop drew two packets. The strobe now rises 10 to 14 ns after each edge
(ck xnor a delayed copy of ck, the delay being a distributed rppd line), after the packet has reached
VOUT, and the next edge acts on it. The first whole-macro run with the comparator's input filter in
place still showed bursts of two at tt; with the tap's ratio fixed (next note) every burst at tt is
one packet.

Divider ratio pulled by the comparator input
--------------------------------------------

The regulated output sat at 2.51 V, with the tap at 0.2395 of VOUT against 0.2551 at DC. The
comparator's kickback filter puts 0.3 pF behind 22 kOhm on the tap, which is part of the tap's
capacitance at every frequency the divider sees, so the capacitive ratio no longer matched the
resistive one and the error decayed with the divider's 7 us time constant. The lower-leg MIM is now
2.4 pF, and the divider bench loads the tap with the comparator itself.

Comparator offset that followed the last decision
-------------------------------------------------

An SR latch of NAND gates straight on the StrongARM nodes gave over 10 mV of offset that followed the
previous decision, because the latch's input load changed with its state. Identical buffers now sit
between the StrongARM and the latch, skewed to trip near 0.3 V, which also removed an output glitch
near metastability. Equalisers across the p and n sides in precharge removed the remaining
dependence on the last decision.

Comparator kickback
-------------------

The textbook StrongARM disturbed the tap by 3 to 5 mV and decided 50 uV inputs wrongly. The input
pair now has its sources on VSS with the clock switches above it, so its terminals are the same in
precharge and after each decision, and each input passes a 22 kOhm rppd and 0.3 pF filter. rhigh
was tried first for the filter but fell 35% at fast_hot, so rppd is used. The tap moves by 0.16 mV
at tt and 0.25 mV at fast_hot.

Phase drivers
-------------

A 3 um final NMOS let the pump pull the low phase up to 0.5 V at fast_hot, and the gap shrank to
0.39 ns, so the final NMOS is 6 um. An odd number of taper stages once inverted the phases and
locked the non-overlap loop. The strobe delay was first a small MIM behind rppd, but the line's own
capacitance of about 0.095 fF/um dominated, so the delay is now the distributed line alone.
