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

With the wells fixed, the isolbox was tried again on the schematic core, one per stage (28.14 by
11.54 um, the drawn deep n-well, between the stage's p-well, its output and the substrate) in place
of the two estimates, in hand-run copies of the pump bench at the three corners and 1.5, 2.15 and
2.4 V, and of the whole-macro wake-up at the three corners. Every run went to its end. Flat out the
current moved by at most 0.04 uA (0.1%) and the forward bias by at most 2 mV against the same core
with the estimates, and the wake-up and READY times did not move (0.775, 1.377 and 0.574 us). The
drawn core's LVS still can't match an isolbox, since Magic's rules extract none, so the schematic
keeps the estimates. In the wake-up's first packets the schematic core gave 517 to 580 mV of
forward bias with the estimates and 533 to 606 mV with the isolbox (printed by the wake-up bench,
which no row reads), against 361 to 471 mV on the extracted core, which carries no isolation
junction at all, so the extraction understates the p-wells' lag at the start of a wake-up.

Gap conducts backwards
----------------------

While both phases are low, both PMOS of a stage are on and the stage output discharges into the
flying nodes. Stage outputs dip below their inputs by up to 0.85 V and the NMOS drains go 0.5 to
0.9 V below their p-wells (the pump bench's vfwd_mv, 758 mV at fast_hot). Slower rising phase edges
held the n-well side to 0.44 V at tt but did nothing for the p-well side. The next note gives the
fix.

Switch wells forward biased
---------------------------

Before the fix the pump bench on the schematic gave vfwd_mv of 835, 709 and 655 mV at tt with VOUT
held at 1.5, 2.15 and 2.4 V, and 758 mV at fast_hot and 2.4 V, against 400 mV. Two causes acted on
the p-well side. A falling flying node drops about a threshold below the stage input while its NMOS
is still off, and with the p-well tied to the stage input the NMOS channel drop while it carries the
packet also lands on the drain junction, so even perfect phase timing left it forward biased. On
the n-well side a rising node overshoots its stage output until its PMOS passes the packet, and at
stage 3 the whole PMOS channel drop lands on the junction. Clock timing alone only traded one side
against the other in hand-run decks, and body control with fast falling edges left the p-well side
near 400 mV, because in the gap neither body switch conducts.

Each stage's p-well is now its own node (w1 to w3), switched to the lower flying node by two
2/0.45 um NMOS, after the body control of "A new low-voltage, high-efficiency charge pump circuit
for embedded flash memory", section 2. The NMOS switches are 32 um and the PMOS switches 80 um,
140 um in stage 3, to cut the channel drop. In the clock driver the late-phase RC of the non-overlap
logic is shortened and the third taper stage's PMOS is made weak, so the falling phase edge is
ramped and the opposite node has risen before the falling node passes the stage input. The phases
now overlap by 1.5 to 2.7 ns at their 10% points. A 160 um stage-3 PMOS gave 338 mV at fast_hot and
1.5 V but only 29.9 uA at slow_cold; 120 um gave 388 mV. With 140 um the worst figure on the schematic
was 361 mV at fast_hot and 1.5 V, with the p-well side under 91 mV and 31.1 uA at slow_cold and 2.4 V
(``signoff sim ... pump --schematic``). On the extracted core in the CI run the worst is 351 mV
(fast_hot, 1.5 V), 386 mV in regulation at fast_hot, and 460 mV during the tt wake-up, which no row
reads.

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

Short power-down pulse left the divider charged
-----------------------------------------------

A 20 ns PD pulse in regulation at fast_hot emptied the divider's tap but left its top node at
0.62 V, because the pulse was shorter than the discharge of the top node through its 1 um NMOS.
After release the tap read 0.11 to 0.20 of VOUT against 0.2566, and the output rose to 2.99 V and
came back under 2.55 V only about 9 us later. A sweep of the pulse length at fast_hot on the first
cut (pdpulse bench, schematic, ``signoff sim ... pdpulse --corner fast_hot``) found the shortest
pulse that disturbs the output: 2 ns lifted it to 2.57 V, 5 ns to 2.71 V with a 2.56 V average three
microseconds later, and 10 and 20 ns left it outside 2.15 to 2.65 V three microseconds later. The
divider's discharge and the park switch now follow the controller's release (``hold``, high from PD
until the release, six clock edges after PD falls) instead of PD, so both divider nodes are
discharged for the pulse plus at least 225 ns, and the output wakes as from a long power-down.

Whole-macro runs cost a minute per microsecond
----------------------------------------------

The tt wake-up spent 66 CPU seconds per simulated microsecond. Its time points were counted against
the phase of CLK: about 170 points fall in each 25 ns half cycle, 40% of them in the first
nanosecond after the CLK edge (the kit buffer that drives CLK, the clock driver's input gate and its
transmission-gate latches), 15% at 2 to 3 ns (the phase edges) and 27% at 8 to 18 ns (strobe and
comparator). The pump's own charge transfer takes few. Between the edges the step was held at the
deck's 0.2 ns print step, which ngspice also takes as the largest step. A 1 ns largest step took 20%
off; a 2 ns step took the same but let a fast_hot power-down run stop at the strobe. The cap is back
at 0.2 ns, since 1 ns and then 0.5 ns let the solver stop or flip a latch at the strobe (Solver
stops at the strobe).
Looser tolerances were tried and dropped: at ``reltol=1e-3`` the macro never started (VOUT fell to
0.76 V), and ``trtol=15`` or ``reltol=3e-4`` moved the wake-up slope by under 1.5 mV but changed the
later packet pattern. The loaded regulation runs, the mismatch samples among them, now end 1.3 us
after the settled start, which is 0.3 us for the loop to settle plus the 1 us average.

Once the pump core was drawn, a whole-macro time point cost 44% more (a 0.5 us regulation run at tt,
68 s against 47 s with the schematic core), because Magic writes each finger of the wide switches as
an instance of its own, 114 instances for the core's 18 devices. The whole-macro rows now simulate
Magic's extraction with the fingers of each device merged back into one instance with ng, w and the
junction areas and perimeters summed (scripts/merge_fingers.py); the pump core's own configuration
keeps Magic's netlist as it is. The whole CI run still took 52 minutes on 8 cores.

CI over its 30-minute aim
-------------------------

CI took 44 minutes on 8 cores before the pump core was drawn, 52 minutes with the drawn core, its
layout checks and merged fingers (commit cb7c016), and 59.6 minutes once the model, the controller's
benches and flow and the 0.5 ns step cap were in (commit 3c670c2). Three rounds of cuts were made.
The first (above) raised the step cap, shortened the loaded regulation runs and the mismatch samples
to 1.3 us and merged the extracted fingers. The second tried looser tolerances on hand-run copies of
the tt 10 uA regulation run of commit 3c670c2 (1.3 us): reltol = 3e-4 ran 1.26 times faster and
reltol = 1e-3 1.67 times faster, but they moved the 1 us average by +6.4 and +12.6 mV, while a step
cap of 0.2 ns instead of 0.5 ns moved it by less than 0.1 mV, so reltol stays at 1e-4. The third took 70 of the macro's 452
transistors out of every whole-macro run (the controller's release count in four flip-flops instead
of seven), ran the model bench's transistor wake-up at tt only (the fault stage, which reruns that
bench at every corner, went from 677 to 362 s), ended the wake-up runs 4.5 us after release instead
of 6.5 us, and ran the two configurations side by side. With the 0.2 ns cap that the solver stops
then needed (Solver stops at the strobe), the CI run of commit 754b884 took 46.3 minutes: 40.1 for
the macro's runs, which kept all 8 cores busy, and 6.0 for its planted faults.

The macro's rows need about 200 us of whole-macro simulation (30 mismatch samples and 6 loaded runs
of 1.3 us, 3 no-load runs of 9 us, 3 stress runs of 19.5 us, 9 pulse runs of 2.7 to 3.2 us, 3
wake-ups of 5 us, 12 us of standby, 3 us of efficiency, 9 us of power-down ramps and the model's tt
wake-up), at 45 to 110 CPU seconds per simulated microsecond, 90% of it in the kit's device models.
In that CI run ngspice took 19,580 CPU seconds, 41 minutes of 8 cores before the faults, the flow
and the layout checks. Fewer samples or corners, shorter runs, looser tolerances or a controller
simulated as logic instead of kit-cell transistors would each weaken a row or depart from the plan,
so the aim is left open in signoff/pending.

Where CI's ngspice time goes
----------------------------

Before any cut, the CI run of commit 754b884 logged 19,580 seconds of ngspice for the macro's two
configurations. Per bench, with the simulated time of its runs:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - simulated time
     - seconds
     - seconds per simulated us
   * - regulation, no load
     - 3
     - 27 us
     - about 2,100
     - 79
   * - regulation, 10 and 20 uA, and the 30 mismatch samples
     - 36
     - 47 us
     - about 4,400
     - 94
   * - stress
     - 3
     - 58.5 us
     - 3,640
     - 62
   * - pdpulse
     - 9
     - 26 us
     - 2,753
     - 106
   * - wakeup
     - 3
     - 15 us
     - 1,588
     - 106
   * - standby
     - 1
     - 12 us
     - 1,096
     - 91
   * - powerdown
     - 3
     - 9 us
     - 399
     - 44
   * - efficiency
     - 1
     - 3 us
     - 313
     - 104
   * - model (tt wake-up and block runs)
     - 3
     -
     - 470
     -
   * - pump (macro's and pump core's configurations)
     - 12
     - 18 us
     - 1,810
     - 101
   * - offset, comparator, divider
     - 39
     -
     - 1,012
     -

The no-load split of regulation is estimated from the run of e315b79 below, where the three no-load
runs took 33% of the bench. A time point costs about the same in every whole-macro run. A hand-run
1.2 us tt wake-up (co-simulated controller) took 29,196 Newton iterations over 7,905 time points, of
which 1,823 were rejected, so 3.7 iterations a point, and 91% of its analysis time went to loading
the matrix, that is to the kit's PSP and r3_cmc device models. Factoring and solving took 5%, and
KLU in place of Sparse 1.3 saved 3%. Between CLK edges the step sat at the 0.2 ns cap, about 5,000
points per microsecond, so a power-down stretch costs half as much as regulation (powerdown, 44 s/us)
rather than next to nothing. With the controller's registers co-simulated, the clock driver's 94
transistors are half of the roughly 190 left in a whole-macro run.

These seconds are ngspice's 'Total analysis time', which is elapsed time, not CPU time: a tt
power-down run that printed 70.3 s used 61.4 s of user and 0.7 s of system time on a loaded machine.
Where the runs of the two configurations and ``make wakeup`` share the cores the log overstates the
CPU time by up to the number of runs per core. The whole-macro decks and the stress bench now print
their own ngspice process's CPU seconds (cpu_s, scripts/ngspice_cpu.py), which scripts/cpu_times.py
sums. The block benches (offset, comparator, divider, pump) are batch decks: in a control section
their measures that refer to other measures came out empty, so they still print only the elapsed
figure, and the log marks them so.

A run of the macro's configuration on a clean clone of e315b79 (``signoff run -j 3``, on this
machine while other runs shared it, so its seconds are high) gave the same split: regulation 9,050 s
over 39 runs (no load 985 to 1,010 s each, mismatch samples 169 s on average), wakeup 1,747 s,
powerdown 516 s, and, from ``signoff sim`` of the same tree, stress 1,428 and 1,506 s at tt and
slow_cold and standby 1,272 s, each over 20 minutes.

Drawn core: guard rings and gate vias
-------------------------------------

The kit's ring procedures draw 0.3 um of diffusion, and Magic's thick-oxide marker on a ring's top
side was then 0.84 um wide (TGO.f). The ring diffusion is widened to 0.4 um, and an n-type ring's
n-well with it, so NW.e1 stays at 0.62 um. The HV MOS generator's gate vias put their metal2 0.105 um
from the drain strips (M2.b), and without them its gate pads broke M2.d, so the gates are drawn
without vias and strapped on metal1 to a metal2 strip beside each device.

LVS refused the pump core's estimated loads
-------------------------------------------

signoff's LVS refused the pump core's schematic because its cparasitic estimates are ideal elements
that can't be drawn. The drawn core is compared with a copy of the schematic netlist without them
(``make layout`` writes it), and its extraction gives the real wire capacitance. The isolation
junctions that the estimates stood for are not in the extraction either (see the pending list).

Pump bench without its fixture cells
------------------------------------

In the pump core's own configuration the pump bench stopped with 'unknown subckt clock_driver',
because the bench includes the raw xschem netlists of its clock driver and comparator, whose
``.subckt`` line xschem comments out. Listing both as cells of that configuration without a
layout, the first fix, let the bench run but held the pump core's row to the schematic. The bench
now includes copies with those lines restored (``make fixture``), and the configuration lists the
pump core alone.

Larger comparator input pair raised the offset
----------------------------------------------

Enlarging the input pair to 4/4 um with latch pairs of 2/1.2 and 1/1 um gave an offset sigma of
8.55 mV against 3.76 mV. The grounded-source pair sits in triode while its drain node is held in
precharge, and at each strobe its channel charge is shared onto the latch's source nodes, which cuts
the gain ahead of the latch. The latch NMOS's share of the trip grew from 0.45 to 2.4 (found by
shifting one threshold at a time in a copy of the netlist). The sizes were reverted. Moving the
input pair above its tail switches cut the latch share to 0.41 but raised the kickback at the tap to
12.7 mV, and 1 mV decisions failed.

Redrawn comparator with two ports swapped
-----------------------------------------

The first redraw wrote the subcircuit as ``inp inn out strobe ...`` and the comparator bench found
no decision, because xschem orders a subcircuit's ports by where the pin symbols sit in the file.
The pins are written in port order, and the comparison of each redraw covers the ``.subckt`` line
as well as the sorted device lines.

Strobe delay current
--------------------

The standby bench gave the clock driver 5.84 uA of the macro's 9.04 uA at tt. Of this, 2.1 uA went
to the strobe delay: the rppd line and the 28 fF gate of the long-channel inverter at its end, both
charged at every CLK edge. A resistor line needs about 70 fF of its own capacitance for 10 ns in
rppd, or 30 fF in rhigh, which varies by about 35% over the corners. The delay is now four
current-starved inverters, biased through two diode mirrors from a 100 um lv NMOS that PD turns
off. The strobe is a static CMOS xor of ck and the delayed ck, so no transmission gate or rppd is
left in the strobe path. On the clock bench the strobe comes 9.7 to 12.4 ns after each edge over the
three corners. About 1.35 uA of the clock driver's remaining share is the comparator's strobe load,
which no change in the driver removes, and 0.48 uA is the bias, so 7.5 uA of standby was not
reached without a new mode.

A clock figure that moves with the device order
-----------------------------------------------

After the clock driver was redrawn as sub-schematics, the clock bench's held_mv (the peak-to-peak
of p1 after a late fall of en) went from 125.9 to 92.2 mV at tt, while every other figure agreed.
The redrawn netlist, flattened back with the old node names and only its device order changed, gave
92.2 mV too, so the difference is the solver's and not the circuit's. No row reads that figure.

Solver stops at the strobe
--------------------------

Whole-macro runs stopped with 'timestep too small' at scattered times: the stress run at slow_cold
at 4.23 us on the first cut, then at 1.08, 1.33, 2.83 and 7.76 us as the blocks changed, a fast_hot
wake-up at 0.68 and later 1.36 us, the slow_cold no-load regulation run at 5.61 us, the tt efficiency
run at 2.43 us and three of the 30 mismatch samples. Every stop came 10 to 13 ns after a CLK edge, at
the strobe's onset after a quiet stretch in which the step had grown to its cap. The stops are
deterministic for a given deck but move with any change of it. A 1 TOhm shunt on every node, a
smaller gmin, trapezoidal integration, tighter abstol and vntol, itl4 = 100, KLU, pivrel = 1e-2 and
trtol = 3 each moved a stop but none removed it, and neither did a new strobe path (a starved delay
and a static CMOS xor) or a node tolerance of 10 uV. ngspice named a node of the bench's clock
buffer each time, but that name does not point at the cause: with the buffer replaced by a 500 ohm
source resistance the slow_cold no-load run stopped at 0.51 us and named clk, and with a 200 ohm,
20 fF clock route behind the buffer it stopped at 2.01 us. An abstol of 100 pA stopped it at 6.36 us
and a reltol of 1e-3 at 0.11 us.

The clock driver and the comparator alone, on an ideal tap 0.2 mV above VREF at slow_cold, stopped
the same way at 5.0 us, so neither the pump, the controller nor the divider is needed. The same
small deck ran its 6 us clean with the step capped at 0.5 ns or 0.2 ns instead of 1 ns, and took
fewer iterations at 0.5 ns (158,000 against 197,000 for a 1 ns run at another input that did not
stop), since fewer steps into the strobe were rejected. The cap had been raised from 0.2 to 1 ns
to save CPU time (Whole-macro runs cost a minute per microsecond, above). The whole-macro decks
now cap the step at 0.5 ns, and each deck that had stopped ran to its end: the fast_hot wake-up
(7 us), the slow_cold no-load regulation run (9 us) and the tt efficiency run (3 us). A 1.5 us tt
wake-up took 42,740 iterations against 41,409 at 1 ns.

The CI run of commit 1826f31, with the 0.5 ns cap, finished every whole-macro run but one: the tt
no-load regulation run stopped at 2.40 us, 9.6 ns after a CLK edge, which leaves four regulation rows
without a figure at that corner (signoff/pending). The same deck with the step capped at 0.2 ns ran
its whole 9 us (964 CPU seconds) and gave 2.399 to 2.469 V, one packet for each droop and 277 mV of
well bias, all within their rows. That cap was not taken into CI in this round, because a whole CI
run with it could not be made in time to show that it stops nowhere else; it is the next thing to
try, at a cost of about 16% more CPU time in the quiet runs (a fast_hot no-load run took 31,300
iterations per microsecond at 0.2 ns against 26,900 at 0.5 ns).

The CI run of commit 4092a40, with the controller's release count in four flip-flops instead of
seven and the 0.5 ns cap, finished the tt no-load regulation run (as a run of the same deck by
``signoff sim`` had) but stopped in four others: the tt and fast_hot wake-ups at 4.73 and 0.73 us,
the fast_hot stress run at 1.98 us and mismatch sample 15 at 1.16 us. The node that ngspice names
is the second in its node order (the initial solution lists clk_source, then xclkbuf.net1), that
is, the first node that no source fixes, so at the stop every node fails the convergence test at
once. A rerun of the tt no-load stop of commit 3c670c2 with every node saved showed the last
accepted step at the full 0.5 ns, with the strobe delay's last stage falling 0.22 V in each step
and the xor's stack node rising 0.34 V in the last one. Reading ngspice's source gives a reason
why no shorter step recovers: after a failed Newton iteration the step is cut by 8 and the
iteration starts again from the last iterate, and the kit's devices, compiled Verilog-A models
loaded through OSDI, are evaluated at that iterate, where ngspice's built-in models predict their
first bias from the accepted time points. Once one iteration diverges, the step falls to 1e-21 s.
This was read, not tested on a rebuilt ngspice. The whole-macro decks now cap the step at 0.2 ns,
the four stopped runs finish with it (the tt and fast_hot wake-ups gave 0.751 and 0.551 us, as
before, and sample 15 gave 2.450 V), and a loaded 1.3 us regulation run costs 5% more CPU time, a
3 us power-down run 55% more.

Phase latch that flipped in one step
------------------------------------

The CI run after the well fix found up to 3 packets for one droop at no load at tt and fast_hot
(row packet_per_droop, 1 in the first cut), and a highest 1 us average of 2.607 V at fast_hot with no
load against 2.55 V. Two faults were behind it. The count took each crossing of mid supply by p1 as a
packet, and the ramped falling edge bounces back over mid supply (0.50 to 0.83 V at fast_hot) while
its packet passes, so one transition counted three times. A transition now has to cross both a
quarter and three quarters of VDD. The packets themselves came with VOUT at 2.46 and 2.54 V, far
above the trip, while the comparator's output stayed high and en stayed low. In the 99 ps step
that starts the strobe's onset (2130.915 to 2131.014 ns after the settled start), every node of the
clock driver's rising-edge latch moved by 0.5 to 1.3 V with no input moving, so the phase state
advanced and a packet followed 3 ns later. The same deck with the step capped at 0.2 ns went 3.4 us
with no packet, and at 0.5 ns it gave one packet in 9 us with VOUT at the trip (2.403 to 2.488 V,
one packet for the droop). The flip was the solver's, at the same step as the stops above, and the
0.5 ns cap removed both.

Last stage's n-well in the first packet after a long skip
---------------------------------------------------------

With the 0.5 ns step cap the no-load regulation run at fast_hot gave 402.7 mV of forward bias against
400 mV (row well_forward_bias_regulation), in its one packet after 6 us of skipping. Through the skip
the leakage had pulled both flying nodes of the last stage to the stage input (2.01 V), so when the
falling phase took b3 down, its NMOS pulled b3 back to 1.98 V, and the PMOS that passes a3's charge
to VOUT (2.40 V) had 0.42 V of gate drive as the rising phase lifted a3 by 0.8 V in 0.25 ns. a3 rose
403 mV above VOUT. The rising phase edge is now slower: the NMOS that turns on each phase driver's
output PMOS went from 2.0 to 0.4 um (clock_taper M6). The same run gave 367.6 mV (0.8 um gave
390.1 mV), the pump bench's worst flat out went from 351 to 317 mV at fast_hot, and the flat-out
current at slow_cold and 2.4 V stayed at 31.2 uA. The packet current left when the strobe rises,
against the packet's peak current (clock bench, settle_pct), went from 7.9% to 9.4% at tt. The review
of the change (E1 in doc/design_review.rst) found that the slower rise moves part of the bias to the
p-well side of the same packet, 321 to 358 mV on the schematic core at fast_hot, and the row's
figure takes the worse of the two sides.

Efficiency sweep counted every load as 20 uA
--------------------------------------------

The first efficiency sweep (make sweeps) gave 140.6% at 5 uA and 78.4% at 10 uA, because the
efficiency bench's measurement took its load from a fixed --iload 20e-6 while the sweep changed the
deck's load. The measurement now takes the load that signoff sets (SIGNOFF_ILOAD) and falls back to
the deck's 20 uA, and the sweep was run again.

Model ripple half the transistors'
----------------------------------

At tt and 10 uA the model's ripple over the last microsecond of the model bench's wake-up was 57 mV
against 127 mV on transistors. In the transistor run a droop often drew two packets: the comparator
decided low with the tap 7 mV above VREF and rising by about 1.5 mV/ns while a packet was arriving,
since its input filter (about 22 kOhm and 0.3 pF on each input) lags a moving tap by several mV. The
model's comparator sees the tap itself, so it draws one packet for each droop. The wake-up time, which
the model row compares, agrees within 3.3% at tt; the ripple is printed beside the transistors' and
not compared.

Model fault that stopped the characterisation
---------------------------------------------

In the CI run the planted divider capacitor fault (tests/faults/divider_cap_digits.patch) was not
counted as caught: at slow_cold the model bench's divider run ended before the tap had settled after
its current step, because the larger capacitor lengthened the divider's time constant from 8.4 to
about 10 us, so the bench stopped with an error instead of giving a figure. The divider run now lasts
80 us instead of 40 us. On the patched copy the model's regulated average then read 2.751 V at tt and
2.614 V at slow_cold against 2.55 V (``signoff sim signoff/medboost.toml model``), and on the design
2.393 to 2.417 V at the three corners.

Settled state with nodes the extraction lacks
---------------------------------------------

The first regulation runs on the drawn core were all voided by ngspice's 'IC on non-existent node'
for nodes inside the schematic's capacitors (xdut.xpump.xc1.1), which the extracted core does not
have. scripts/settled_ic.py now leaves out the numbered nodes inside kit devices, and the settled
state was made again on the extracted core.

Layout fault no longer built
----------------------------

Once ``make layout`` also wrote the merged extraction through ``signoff extract``, the planted p-well
tie fault broke the build itself (its LVS fails inside the build), which signoff counts as no catch.
The fault's build now makes only the layout and the LVS netlist, and LVS catches it.

Co-simulated registers ran at a tighter truncation error
--------------------------------------------------------

With the controller's registers in Icarus through d_cosim, ngspice printed 'Reducing trtol to 1 for
xspice 'A' devices': any XSPICE instance in a circuit lowers trtol from 7 to 1 for the whole circuit,
so the run took more and shorter steps than the all-transistor one. The tt settle run (5 us, from
power-down through wake-up into regulation at 10 uA, ``signoff sim signoff/medboost.toml settle``)
took 499 CPU seconds at trtol 1 and 324 s with ``set xtrtol=7`` in the configuration's [spice] init,
which keeps ngspice's default. The model bench's ngspice runs write their own .spiceinit, which
ngspice reads before signoff's, and its tt transistor wake-up still ran at trtol 1 (221 s for 2.7 us).
That runner now copies signoff's .spiceinit when signoff gives one.

Co-simulated registers gave no output at the operating point
------------------------------------------------------------

The first tt regulation run at 10 uA on the co-simulated controller averaged 2.4349 V against 2.4184 V
on the all-transistor controller. d_cosim evaluates Icarus only after the operating point, so all four
register outputs were low there, whatever the start state. From the settled state that decodes hold
high, and hold stayed high for the first 0.4 ns: the divider's top switch opened and its discharge
switches pulled the tap from 0.6213 to 0.6115 V, which the divider's 5 us time constant then carried
through the whole run. Loading the registers at the start (plusargs to Icarus, from the settled
state) did not help, since they load after the operating point too. Each register output now passes
an XSPICE latch held closed until Icarus signals that its registers are loaded, and the latch's
initial level is the start level, so the operating point and the first steps see the settled state.
scripts/settled_ic.py writes both from the settle run, and a power-down start (bench/parked.ic)
includes the generated models with every register low. The same run then gave 2.4184 V, 126.05 mV of
ripple, 271.6 mV of well bias and 6 packets, against 2.4184 V, 126.08 mV, 271.6 mV and 6 on the
all-transistor controller (``signoff sim signoff/medboost.toml regulation --at iload=1e-5``, 92.5
against 150 to 196 CPU seconds on a loaded machine).

Comparator offset doubled by the strobe edge
--------------------------------------------

The 30-sample mismatch run at tt and 10 uA gave 2.303 to 2.542 V (mean +- 3 sigma), with the mean
22 mV above 2.40 V. With mismatch left on in the comparator alone the 1 us average spread by 36.8 mV
(sigma) at VOUT, while the offset row's 4.11 mV at the input predicts 16.5 mV.

Hand-run copies of the tt 10 uA regulation deck (the controller replaced by one sg13g2_nor2_1 making
en, no mismatch) put a 10 mV source in series with the gate of one comparator device at a time,
and the threshold was read from the loop's own decisions: the difference at the input pair's gates
between the highest decision that came out low and the lowest that came out high. The same shifts
were run in the offset bench, first with its kit-buffer strobe, then with the strobe from the clock
driver. The table gives the threshold's shift for each millivolt of gate shift.

.. list-table::
   :header-rows: 1

   * - device
     - threshold sigma
     - offset bench, kit buffer strobe
     - loop
     - offset bench, clock driver strobe
   * - input pair (M3)
     - 2.25 mV
     - 1.00
     - 1.00
     - 1.00
   * - clock switch (M1)
     - 5.4 mV
     - 0.05
     - 0.84
     - 0.90
   * - latch NMOS (M5)
     - 3.2 mV
     - 0.40
     - 0.73
     - 0.70
   * - latch PMOS (M7)
     - 3.6 mV
     - 0.10
     - 0.19
     -
   * - precharge of lp (M9)
     - 11.1 mV
     - 0
     - 0.19
     - 0.20
   * - precharge of dp (M11)
     - 11.1 mV
     - 0
     -
     - 0.30

With the loop's factors (M11's from the offset bench with the clock driver's strobe) and the kit's
threshold sigmas, both sides give about 9.7 mV at the input. Shifting the input pair by 4 mV either
way moved the loop's average by 3.5 mV per millivolt, so the loop adds no gain of its own, and the
9.7 mV make about 34 mV at VOUT against the 36.8 mV of the mismatch run. The clock driver's strobe
is a static xor with two 0.4 um PMOS in series, and it rose in 1.33 ns (10 to 90%) into the
comparator's clock switches and precharge devices. Over such an edge each side's clock switch turns
on, and its precharge devices turn off, at their own threshold, so their mismatch becomes a skew
between the sides, which the latch takes as input. The offset bench drove its strobe from a kit
buffer with 200 ps edges and could not see it.

The comparator now buffers its strobe in two inverters (0.3/0.15 um, then 2/1 um). The clock
switches and precharge devices hang on the buffered node (evaluate), which rises in 0.11 ns, and
the xor drives one small gate, so its own edge is 0.56 ns. In the same loop the shifts of M1, M5,
M9 and M11 moved the threshold by 0.07, 0.44, 0 and 0 per millivolt. The comparator bench gives
2.68 and 3.68 ns at 1 mV and 50 uV at tt, 3.99 and 5.22 ns at slow_cold and 2.75 and 3.64 ns at
fast_hot (2.57 and 3.59, 3.99 and 5.30, 2.56 and 3.39 ns before). The buffer takes the strobe's load
off the clock driver, whose standby share fell from 4.52 to 3.52 uA, while the comparator's rose
from 2.63 to 4.18 uA, so the macro's standby current went from 7.82 to 8.36 uA.

The offset bench now measures the decision that the loop uses. Its strobe comes from the clock
driver, and its tap from the divider, driven by a VOUT ramp, so the kickback acts on the tap's own
impedance and capacitance (the old bench used a 100 kOhm source). The ramp steps the tap by 1 mV a
decision over +-20 mV. Each sample takes 42 CPU seconds against 24 before. On the new comparator it
gives 4.95 mV (sigma of 30 samples), close to the 5 mV of its row.

The loop's average sits above the trip because VOUT droops to the trip and each packet then lifts
it by about 75 mV at tt. The decision that follows a packet sees only part of it through the
comparator's 22 kOhm and 0.3 pF input filter, so a droop often draws two packets. At 10 uA the
average sat 23 mV above the 2.395 V trip. The upper leg's segments are now 59.65 um instead of
60.25 um, and its MIM 25.90 um square instead of 25.77 um so that the legs' RC products stay equal.
The trip is 2.378 V at tt (divider bench), and the divider draws 0.414 uA at fast_hot.

The settled state fixed the tap at its nominal value, and each sample ran 1.3 us against the
divider's time constant of about 5 us, so only about a quarter of a sample's resistor-ratio error
showed. scripts/settled_ic.py now leaves the tap, the divider's inner nodes and the comparator's
filtered tap out of bench/settled.ic, and each sample's operating point sets them from its own
resistor ratio.

After these changes the 30-sample mismatch run at tt and 10 uA (``signoff sim signoff/medboost.toml
regulation --samples 30``, with the controller still on kit-cell transistors) gave a mean of 2.405 V and a sigma of
18.3 mV, so mean +- 3 sigma is 2.350 to 2.460 V, and the samples spread from 2.357 to 2.437 V. The
offset row's 4.95 mV times the divider's ratio of 3.96 predicts 19.6 mV. The nominal run gave
2.398 V with one packet for each droop and 81 mV of ripple. Samples whose threshold lies above the
part of a packet that the filter passes by the next strobe still draw two packets, with up to
139 mV of ripple.

Breakpoints at the strobe in place of the step cap
--------------------------------------------------

To let power-down and the quiet stretches run at a longer step, the 0.2 ns cap was raised to 1 ns
and a bench source with no load placed breakpoints 8.5, 10, 11.5 and 13 ns after each CLK edge,
across the strobe's onset (9.7 to 12.4 ns after ck on the clock bench). ngspice cuts the step after a
breakpoint to a tenth of the gap to the next one. The three wake-up runs gave the same figures within
2 mV and 2 ns (0.751, 1.3515 and 0.5508 us), in 317 to 332 s against 420 s, and a tt power-down run
took 42 s. In the first whole run, though, the fast_hot no-load regulation run stopped with
'timestep too small' at 1.8309 us, 10.9 ns after a CLK edge: after the breakpoint at 10 ns the step
had doubled from 0.06 to 0.47 ns, and the next step into the strobe's onset diverged, as at the
0.5 ns cap. Denser breakpoints cut every step after them to a tenth of their spacing, which costs
more points across the onset than the cap does. The cap stays at 0.2 ns, set once in
bench/macro.spice, and power-down runs keep their cost.

Figures before and after the cost cuts and the repairs
------------------------------------------------------

Every figure that the benches print was compared run by run between a run of commit e315b79 (the
macro's configuration, ``signoff run`` and ``signoff sim`` on a clean clone) and ``make check`` on a
clean clone of 07ecf29, 424 figures in all outside the mismatch samples. The pdpulse runs of e315b79
were not made, so their figures are compared with the datasheet's worst of each corner from the CI
run of 754b884, which gave the same figures as e315b79. These moved by more than 2 mV, 2% or one
count, grouped by cause:

- The divider's trip, lowered from 2.395 to 2.378 V to centre the loop (Comparator offset doubled by
  the strobe edge): every regulated average by 11 to 20 mV (tt 10 uA 2.4184 to 2.3982 V, slow_cold
  20 uA 2.3915 to 2.3714 V, fast_hot no load 2.4024 to 2.488 V becoming 2.3857 to 2.467 V), VOUT
  after READY (tt 2.4262 to 2.4066 V, slow_cold 2.4145 to 2.3941 V, fast_hot 2.4208 to 2.4027 V), the
  wake-up and stress peaks (stress vout_peak by 8 to 70 mV, stress vmax at slow_cold 2.5814 to
  2.5443 V), the pulse peaks (2.494, 2.447 and 2.469 V to 2.4698, 2.4292 and 2.4543 V), the divider's
  vtrip figures, and the model's threshold (2.396 to 2.3784 V) and averages (2.4086 to 2.3926 V).
- The comparator's strobe buffer: the comparator's supply current (tt 3.52 to 5.08 uA), its resolve
  time at 1 mV (tt 2.574 to 2.684 ns, fast_hot 2.561 to 2.751 ns), the standby shares (clock driver
  4.52 to 3.52 uA, comparator 2.63 to 4.18 uA, macro 7.824 to 8.356 uA), the strobe delay (model
  10.07 to 9.84 ns, pump bench 9.71 to 9.45 ns at tt), the model's comparator delay (2.085 to
  2.225 ns), and at tt and 10 uA one packet for each droop instead of two, so the ripple fell from
  126.1 to 80.9 mV and burst_max from 2 to 1.
- The co-simulated controller: power-down current at fast_hot 0.377 to 0.268 uA and at tt 0.0746 to
  0.0725 uA, since the registers' transistors no longer leak in the simulation while their Liberty
  leakage is still added (it had been counted twice), and the model bench's transistor wake-up
  current 56.0 to 50.2 uA, since the registers' switching is no longer drawn from VDD.
- The pump bench's ck load, one clock gate instead of four flip-flops: the idle supply (iddq) 4.05 to
  2.89 uA at tt, and the packet's tail at the strobe (settle_pct) 9.6 to 10.4% at tt, since the
  faster ck edge brings the strobe 0.26 ns earlier.
- Each run's own tap at the start: the well junction figures of the no-load runs (tt 16.2 to
  48.3 mV, fast_hot 22.2 to 50.9 mV, both under the 400 mV of the forward-bias rows), and the slow_cold
  no-load run, which drew no packet in its 9 us (vfwd 216.0 to 31.0 mV, packets 1 to 0) until it was
  lengthened to 11 us (No-load regulation too short for its packet, below), where it gave one packet
  and 199.8 mV (``make check`` of 2867d20).
- The efficiency's window of whole skip periods, 2.350 to 2.225 us (the efficiency itself 41.9% in
  both).

Nothing else moved by more than 2 mV, 2% or one count. The mismatch row, the offset bench and the
comparator's 50 uV case changed their benches or their design and are given in their own notes.

No-load regulation too short for its packet
-------------------------------------------

With the trip at 2.378 V and each run's tap set by its operating point, the slow_cold no-load run
(9 us) rose to 2.458 V in its first packets and then drooped at 9 mV/us without reaching the trip
before its end, so it printed no burst and the row packet_per_droop had no figure at slow_cold
(``make check`` on 07ecf29). The no-load runs now last 11 us, since the first droop ends at about
9.2 us at slow_cold.

CPU time over medboost's share of 5,500 seconds
-----------------------------------------------

Both macros' runs must fit in 11,000 CPU seconds of ngspice, which leaves 5,500 for medboost's two
configurations with their planted faults. Three rounds of cuts were made and measured:

1. The controller's registers in Icarus (Co-simulated registers, above): a tt 10 uA regulation run
   fell from 150 to 196 s to 92.5 s with every figure the same, and the stress runs from 1,428 to
   1,506 s to about 800 s each.
2. The step cap replaced by breakpoints at the strobe (Breakpoints at the strobe in place of the step
   cap): a run stopped, so the cap stays at 0.2 ns, now set once.
3. The benches: the pump rows run once per corner and output voltage in the pump core's
   configuration (9 runs instead of 12) on the merged extraction, and the CPU log reads CPU seconds
   instead of ngspice's elapsed figure. The comparator's offset bench, which now needs the clock
   driver for its strobe, went the other way (725 to 1,018 s).

After the three rounds ``make check`` on a clean clone of 2867d20 (4 cores, SIGNOFF PASS on both
configurations) logged 14,399 seconds of ngspice with the faults: regulation 4,911, stress 2,397,
pump core 1,628, pdpulse 1,506, wakeup 1,001, offset 852, standby 702, model 367, faults 374,
comparator 262, efficiency 202, powerdown 195 and divider 14. The whole-macro, stress and model
figures are CPU seconds. The block benches' (pump core, offset, comparator, divider) are elapsed
seconds of runs that shared the cores, so the CPU total is somewhat lower. No run takes 20 CPU
minutes: the longest are the stress runs, at about 800 s, and the 11 us no-load regulation runs, at
about 640 s. CI on two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone of 07fa4a9, an
empty HOME) finished green in 109.5 minutes and logged 13,509 s, regulation 4,890, stress 1,841,
pdpulse 1,021 and wakeup 1,033 among them, with the pump core's 2,215 s elapsed while five runs
shared two cores. That is 2.5 to 2.6 times medboost's share, so the row ci_time stays in
signoff/pending.

Every whole-macro time point costs about the same: 3.7 Newton iterations of some 190 kit transistors,
half of them the clock driver's, at about 10 ms a point on this machine, and about 5,000 points per
simulated microsecond, set by the CLK edges, the phase edges, the strobe and the 0.2 ns cap between
them. The rows need about 205 us of whole-macro simulation (30 mismatch samples and 6 loaded runs of
1.3 us, 3 no-load runs of 11 us, 3 stress runs of 19.5 us, 9 pulse runs of 2.7 to 3.2 us, 3
wake-ups of 5 us, 12 us of standby, 3 us of efficiency, 9 us of power-down and the model's tt
wake-up), so at 40 to 60 CPU seconds per microsecond they cost 8,200 to 12,300 s before the block
benches. Reaching 5,500 would need a third of that, which neither a looser tolerance nor shorter
runs may give here: reltol stays at 1e-4, every row, corner and sample stays, and no run is shorter
than its figure needs. What remains open is the step between edges (a cap that only acts while PD
is low, or a strobe path whose onset the solver does not overshoot) and the clock driver's device
count. The negative-rail twin, with the same clock driver, controller and rows but one pump stage,
would cost about as much again, so the two macros together would take about twice the figure above,
and CI on two cores would run past its two hours.

One droop drew two packets under load
-------------------------------------

With no load each droop drew one packet, but under load the decision that follows a packet saw only
part of it, so the next edge launched a second one. In ``make check`` of 5da11a7 that happened in
every droop at slow_cold and 10 uA, with three packets a droop at slow_cold and 20 uA, and in 3 of
12 droops of the tt wake-up after READY. The row packet_per_droop read only the no-load runs, so no
row saw it, and medboost's 200 mV ripple limit hid it.

Copies of the regulation bench that also saved the tap, the comparator's filtered inputs, the
strobe and CLK (``signoff sim signoff/medboost.toml regulation --corner slow_cold --at iload=1e-5
--samples 0``) showed three lags in series at slow_cold. The phases move 4 to 6 ns after the CLK
edge and the packet reaches VOUT over the next 8 ns, while the strobe rose 12.0 ns after the
edge. The
tap followed VOUT with a lag of about 3 ns, because the divider's 2 um top switch (under 4 kOhm)
charges the 0.75 pF of the divider's capacitors in series. The comparator's 22 kOhm and 0.3 pF
input filter added 6.6 ns. The part of each packet's step at the tap that the comparator's input
had seen at the strobe was taken from the same runs, with each change added in turn:

.. list-table::
   :header-rows: 1

   * - change
     - part of the packet seen at the strobe
     - packets per droop
   * - none (5da11a7)
     - 0.05 to 0.31
     - 2
   * - input filter 5.2 kOhm (rppd 10 um long instead of 42.5 um), 1.6 ns
     - 0.40 to 0.44
     - 2
   * - strobe delay reference 140 um long instead of 100 um
     - 0.80 to 0.83
     - 1
   * - divider top switch 8 um wide instead of 2 um, under 1 kOhm
     - 0.96 to 0.98
     - 1

All three changes are kept, the strobe's reference at 115 um rather than 140 um (next note), where
the decision sees 0.85 to 0.87 of each packet at slow_cold, 0.94 to 0.96 at slow_hot and 0.77 to
0.81 at slow_cold with low rhigh and high MIM, with one packet for each droop in all three. The
filter's capacitor is unchanged, so the tap's capacitance and the divider's compensation stay as
they were. The strobe now rises 10.9 to 11.5 ns after ck at tt, 13.3 to 13.5 ns at slow_cold and
13.2 to 14.3 ns at fast_hot (clock bench), against 9.5 to 9.9, 11.7 and 11.2 to 12.1 ns before, and
the packet current left at the strobe fell from 10.2, 14.2 and 2.6% of its peak to 6.2, 8.7 and
1.4%. A decision that comes too late for the next edge holds a transition back but never cuts a
phase short (clock bench, held_mv). The comparator's offset over 30 samples is 4.94 mV against 4.95
mV before, and its kickback at the tap in the comparator bench rose from 0.16 to 0.40 mV at tt and
from 0.22 to 0.52 mV at fast_hot. The same three changes serve the twin's comparator, whose strobe
comes from the same clock driver.

Strobe too late at slow_hot
---------------------------

The strobe's delay line is starved by a current from a 140 um long NMOS, whose current falls with
temperature, and the leakage of the delay line's small devices takes a larger share of that current
when hot. The delay was 16.1 to 16.5 ns at slow_cold and 17.0 to 18.2 ns at fast_hot, but the block
benches at the crossings (``make crossings``) found 20.5 to 21.8 ns at slow_hot (ss, 1.08 V, 85 C)
and 20.2 ns at fast devices, 1.08 V and 85 C. At slow_hot the comparator then decided after the
next CLK edge, so the comparator bench's measures found no decision in their half period, and the
whole-macro regulation run at slow_hot and 10 uA (``signoff sim build/crossings_medboost.toml
regulation --corner slow_hot``) drew two packets in some droops (9 packets in 6 droops, 89.8 mV of
ripple). With the reference at 125 um slow_hot's strobe came at 18.8 to 19.9 ns and a 50 uV decision
still missed the edge. At 115 um the strobe rises 8.3 to 17.9 ns after ck over the three corners and
the five crossings, latest at slow_hot, where a 1 mV decision ends 22.4 ns and a 50 uV one 24.6 ns
after the edge (rows decision_in_half_period, doc/crossings.rst), and the slow_hot regulation run
draws one packet for each droop (8 droops, 64.1 mV of ripple). The 50 uV figure misses its row's
24 ns by 0.6 ns, though it stays inside the half period, and stands in signoff/pending. The delay's spread over temperature is left as it is. A reference that rises with
temperature would centre it better, but a resistor reference of the same current needs about
3 MOhm of rhigh.

Comparator output latch crossed in one step
-------------------------------------------

The 30 mismatch samples at fast_hot and 10 uA stopped with 'timestep too small' in sample 10 at
0.3099 us and in sample 22 at 3.43 ns, while slow_cold finished all 30. Both stops came as the
comparator's output latch began to flip at the end of a packet decision. At fast_hot a decision near
the threshold takes 2 to 3 ns from the strobe, and while the StrongARM's nodes hang near 0.45 V
nothing else in the macro moves, so the step grows to the 0.2 ns cap. q and qb carried only the kit
devices' own charges, which the truncation-error control follows loosely. A full 0.2 ns step took q
from 1.31 to 1.22 V, Newton's iteration failed on the next one, and no shorter step recovered
(Solver stops at the strobe).

Which decision stops depends on where the steps fall. Sample 10's first packet decision, at 57.9 ns,
followed the same waveforms and went through. With the step cap at 0.19 or 0.21 ns both samples ran
to their end, and a step forced to end 5 to 199.9999 ps after sample 10's last point went through
where the 200 ps step stopped. Sample 22 stopped before the first CLK edge because the settled state
ends 5 ns after a CLK edge, so at fast_hot the strobe of that edge comes 1.6 ns into the run. The
operating point converged without stepping, with the comparator in precharge and the start latches
holding their levels.

q and qb now carry an estimated 5 fF wire load each, as the comparator's other short nets do, and
the step falls to 60 to 130 ps as q begins to move. On the comparator with its 22 kOhm filter all
30 fast_hot samples then gave a figure (mean 2.407 V, sigma 17.1 mV), the 28 samples that had
finished before gave the same averages and packet counts, the tt run at 10 uA gave the same figures
with 0.01 mV more ripple, and the comparator bench's decision times rose by 0.08 to 0.30 ns.
``make mismatch_corners`` runs the 30 samples at slow_cold and fast_hot on the present design and
writes doc/mismatch_corners.rst, failing when a sample gives no figure.

Block benches logged elapsed time
---------------------------------

The block benches are batch decks with chained measures, and the CPU log read their ngspice
'Total analysis time', which is elapsed time. ngspice's acct printout and its rusage command give
only elapsed time here. A control section with only a shell line runs before the batch analysis, and
one with a run line makes ngspice run the analysis a second time afterwards, in which the chained
measures fail. Each block bench now ends with a control section that runs the analysis, prints its
ngspice process's CPU seconds (scripts/ngspice_cpu.py) and quits with the simulator's status, and
saves its par() nodes by name, since a run started from a control section keeps only the saved
vectors. Every printed figure of the divider, comparator, clock, bipolar, noise, pump and offset
benches was the same before and after at tt. Three CI runs of nearly the same tree logged 8,167,
10,469 and 12,072 CPU seconds for medboost's two configurations (4976b07, 5743f48, and c3b2de3 while
other simulations shared the cores), so a CPU second here is not a fixed unit, and the budgets keep
their margin.

Figures before and after one packet per droop
---------------------------------------------

``make check`` on a clean clone of 5da11a7 (SIGNOFF PASS on both configurations) and ``.ci/run`` on
a clean clone of c3b2de3 were compared row by row in signoff's values.csv. Between them lie the
changes of "One droop drew two packets under load" and "Strobe too late at slow_hot", the
comparator's latch wire loads ("Comparator output latch crossed in one step"), and new model
parameters. The figures that moved by more than 2 mV, 2% or one count are these.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - row
     - before, after
     - reason
   * - ripple
     - tt 126.4 to 85.7 mV, slow_cold 85.3 to 54.9 mV
     - One packet per droop. fast_hot drew one packet per droop before too (114.2 and 113.9 mV).
   * - function (VOUT 1 us after READY)
     - tt 2.4066 to 2.3905 V, slow_cold 2.3941 to 2.3816 V
     - The second packet of a droop had lifted the average.
   * - regulation_low and regulation_high under load
     - tt 20 uA 2.3961 to 2.3820 V; slow_cold 10 uA 2.3919 to 2.3819 V; fast_hot 10 and 20 uA
       2.4135 and 2.3975 to 2.4158 and 2.4011 V
     - One packet per droop at tt and slow_cold. At slow_cold and 20 uA the pump runs two slots in
       three, so droops still draw two packets there (burst_max 2, 23 packets in 16 droops). The
       fast_hot rise of 2 to 4 mV was not traced.
   * - regulation_high, no load
     - slow_cold 2.4537 to 2.4268 V; tt 2.4501 to 2.4474 V
     - At slow_cold the settled start drew two packets in its first 50 ns before (ahead of the
       measured window) and none now, so the run starts lower; its packets come at 4.63 and
       10.78 us instead of 9.28 us.
   * - regulation_mismatch (upper end of mean +- 3 sigma)
     - 2.4597 to 2.4445 V (mean 2.405 to 2.395 V, sigma 18.3 to 16.7 mV)
     - The same cause. The lower end is 2.344 V against 2.350 V.
   * - stress
     - 2.604, 2.544 and 2.622 V to 2.507, 2.487 and 2.521 V
     - The stress bench's VOUT peaks after each release fell by up to 70 mV, and the largest pair
       follows VOUT.
   * - pd_pulse_peak
     - tt 2.468 to 2.428 V, slow_cold 2.429 to 2.403 V, fast_hot 10 ns 2.453 to 2.457 V
     - Fewer packets at the end of the recovery at tt and slow_cold. The 4 mV rise at fast_hot was
       not traced.
   * - pd_pulse_average
     - slow_cold 2.394 to 2.396 V before, 2.381 V after; tt 2.392 and 2.400 V to 2.390 and 2.391 V
     - One packet per droop at 10 uA.
   * - pd_pulse_recovery
     - tt 0.707 to 0.731 us; fast_hot 10 ns and 0.5 us 0.505 to 0.555 us
     - The time to re-enter 2.15 V moves by one CLK half period or one period with the later strobe.
   * - comparator_resolve and comparator_resolve_50u
     - 1 mV: 2.684 and 3.994 to 2.769 and 4.170 ns at tt and slow_cold; 50 uV: 3.677, 5.222 and
       3.641 to 3.970, 5.654 and 3.916 ns
     - The latch nodes' 5 fF wire loads. With the shorter filter alone the 1 mV decisions had been
       faster (2.55 and 3.86 ns).
   * - powerdown_current
     - fast_hot 0.2678 to 0.2733 uA
     - Leakage of the wider divider top switch.
   * - model_wakeup, model_regulation
     - 3.24 to 3.37%; slow_cold 2.3795 to 2.3767 V
     - New model parameters (strobe delay 9.8 to 11.4 ns at tt, divider lag 2.4 to 0.7 ns).
   * - well_forward_bias_regulation
     - slow_cold 0 uA 199.8 to 223.0 mV, 20 uA 187.9 to 178.7 mV; tt 0 uA 273.7 to 268.8 mV, 20 uA
       267.6 to 251.7 mV; fast_hot 0 uA 359.0 to 365.1 mV
     - Each figure is the worst single packet of its run, so it follows which packets a run draws.

The rows packet_per_droop at 10 uA and packet_per_droop_wakeup are new and read 1 at every corner.
The rows decision_in_half_period at 1 mV and 50 uV (comparator bench) were added after that run. The
pump core's configuration moved by 0.1% or less in every figure.
