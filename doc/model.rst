Real-number model
=================

model/medboost.sv is a real-number SystemVerilog model of the macro for chip-level simulations. The
controller in it is the design's own (rtl/medboost_ctrl.sv, unchanged), while the pump, clock driver,
comparator, divider and park switch are replaced by their equations. Every number in those equations
comes from block simulations at one corner, which the model bench makes and writes as an include
file. model/params/medboost_params.svh holds the tt set.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - type
     - direction
     - function
   * - vdd
     - real
     - input
     - core supply (V)
   * - vout
     - real
     - output
     - regulated output (V)
   * - clk
     - logic
     - input
     - 20 MHz clock
   * - vref
     - real
     - input
     - reference (V)
   * - pd
     - logic
     - input
     - power-down, asserted high
   * - ready
     - logic
     - output
     - the controller's READY
   * - iload
     - real
     - input
     - load current drawn from vout (A)

The module parameters are load_capacitance (20 pF) and time_step (1 ns), the interval at which vout
is brought up to date between events. The internal real supply_charge holds the charge drawn from
VDD since time zero.

Operation
---------

ck is CLK gated by PD and clocks the controller. At each ck edge the clock driver acts on en as it
stood before the edge. If en is high, the pump's phase changes phase_delay later and the transition
adds a packet of charge I(VOUT)/(2f) to the output, where I is the pump's output current flat out at a
held VOUT (a table every 100 mV) and f the 20 MHz clock of its characterisation. The packet reaches
the output with the time constant packet_time_constant. The output node holds the load capacitance,
the pump's own output_capacitance and, while the divider is connected, divider_capacitance. The load
current and the divider's current VOUT/divider_resistance discharge it.

The tap senses VOUT through the lag divider_lag, follows its changes by divider_coupling and settles
to divider_ratio times VOUT with divider_time_constant. The comparator decides strobe_delay after each
ck edge whether the tap is above VREF plus comparator_offset, and its output follows comparator_delay
later and holds until the next strobe.

While the controller's hold is high (from PD until six ck edges after PD falls), VOUT is pulled to
VDD through park_resistance and the divider is cut off with its tap at zero. When hold falls, the tap
starts at divider_coupling times VOUT. VDD supplies running_supply_current while PD is low, the
pump's supply charge at each transition (the table's third column), and the park switch's current.

sg13g2_lgcp_1.sv stands in for the kit's clock gate, whose Verilog view Icarus reads only in part.

Parameters
----------

The model bench of the ``.ci/run`` on a clean clone of commit c3b2de3 gave these values (the same
runs as the agreement table below), after the later strobe, the shorter comparator input filter and
the wider divider top switch. The pump's current at 2.4 V lies within 3.5% of the pump bench's
figures in that run (57.5, 31.2 and 89.1 uA).

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - slow_cold
     - fast_hot
   * - pump output current at 2.4 V
     - uA
     - 56.4
     - 30.1
     - 88.2
   * - output_capacitance
     - pF
     - 4.03
     - 3.92
     - 4.30
   * - packet_time_constant
     - ns
     - 3.30
     - 4.59
     - 2.67
   * - phase_delay
     - ns
     - 3.53
     - 5.15
     - 2.95
   * - strobe_delay
     - ns
     - 11.36
     - 13.64
     - 13.82
   * - comparator_delay
     - ns
     - 2.20
     - 3.16
     - 2.01
   * - comparator_offset
     - mV
     - 0.21
     - -0.19
     - -0.18
   * - divider_ratio
     - 
     - 0.25242
     - 0.25244
     - 0.25233
   * - divider_coupling
     - 
     - 0.25270
     - 0.25160
     - 0.25361
   * - divider_resistance
     - MOhm
     - 9.41
     - 12.51
     - 6.16
   * - divider_time_constant
     - us
     - 7.09
     - 8.53
     - 5.08
   * - divider_lag
     - ns
     - 0.72
     - 0.75
     - 0.74
   * - divider_capacitance
     - pF
     - 0.831
     - 0.763
     - 0.899
   * - park_resistance
     - Ohm
     - 671
     - 1014
     - 529
   * - running_supply_current
     - uA
     - 9.96
     - 7.58
     - 12.60
   * - load capacitor of the benches
     - pF
     - 19.44
     - 17.54
     - 21.38

Use
---

The model compiles with Icarus (``iverilog -g2012``) from model/medboost.sv, model/sg13g2_lgcp_1.sv
and rtl/medboost_ctrl.sv, with ``-I model/params`` or the folder of another corner's
medboost_params.svh. PD must rise after time zero, because the controller's reset acts on PD's edge.
Before the first edge hold is unknown and the model keeps the output parked.
model/schedule_tb.sv runs the model on a list of load and PD events and is used by the bench and the
records.

Characterisation
----------------

The bench ``model`` (``python3 -m model``) runs two ngspice decks at its corner through signoff's
header and cells, writes medboost_params.svh, runs the model in Icarus and prints the model's
wake-up figures. At tt, where the model's row compares, it also runs a third deck, the transistor
wake-up, and prints its figures beside the model's; at slow_cold and fast_hot the wakeup bench's
figures of the same signoff run stand beside the model's (each planted fault reruns the model bench
at every corner; without the transistor wake-up at slow_cold and fast_hot the fault stage of CI
took 362 s instead of 677 s).
``make model`` runs it at tt and copies the include file into model/params.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - parameters
   * - bench/model_pump.spice
     - extracted pump core with its clock driver, comparator and clock gate, en high, VOUT held on a
       ramp from VDD to 1.8 V at about 2 V/us and then to 2.55 V at about 1 V/us; en low at the end
     - output current table (the ramp's current plus the output capacitance times its slope),
       output_capacitance from the step of the current at the ramp's bend, supply current, phase and
       strobe delays, packet time constant; comparator threshold on a slow tap ramp across VREF and
       its delay on taps 10 mV either side; running_supply_current with the phases at rest
   * - bench/model_divider.spice
     - divider, park switch and comparator at VOUT held at 2.4 V, 10 nA into the tap, then a 100 mV
       VOUT step; a parked copy held 50 mV above VDD; the whole-macro benches' load capacitor
     - divider_ratio, divider_resistance, divider_time_constant, divider_coupling, divider_lag,
       divider_capacitance, park_resistance, and the load capacitance at the corner
   * - bench/model_wakeup.spice (tt only)
     - the circuit of bench/wakeup.spice, released at 0.2 us, 10 uA, to 2.7 us
     - none: the transistors' wake-up beside the model's

The ramp's slopes are those of the output in a wake-up. The model's run uses the load capacitance of
its corner, since the kit's MIM is 10% low at slow_cold and 10% high at fast_hot.

A transistor wake-up that stops with 'timestep too small' (doc/failures.rst, "Solver stops at the
strobe") fails the bench; it is not run again.

Agreement with the transistors
------------------------------

Each model column is one run of the model bench in the ``.ci/run`` on a clean clone of commit
c3b2de3, with that run's parameters. At tt the transistor column is the bench's own transistor
wake-up (extracted pump core, the other blocks from their schematics) on the same stimulus, 10 uA
load.
At slow_cold and fast_hot it is the wakeup bench of the same run, which releases PD at 0.5 us
instead of 0.2 us and measures its average and ripple over other windows, so only its wake-up and
READY times stand beside the model's. The model's average, ripple and supply current are taken over
the last microsecond of its run, 1.5 to 2.5 us after release.

.. list-table::
   :header-rows: 1

   * - figure
     - tt model
     - tt transistors
     - slow_cold model
     - slow_cold transistors (wakeup)
     - fast_hot model
     - fast_hot transistors (wakeup)
   * - wake-up (us)
     - 0.776
     - 0.750
     - 1.401
     - 1.351
     - 0.574
     - 0.550
   * - READY after release (us)
     - 0.921
     - 0.921
     - 1.671
     - 1.621
     - 0.671
     - 0.671
   * - VOUT at READY (V)
     - 2.414
     - 2.402
     - 2.399
     -
     - 2.425
     -
   * - average (V)
     - 2.391
     - 2.389
     - 2.377
     -
     - 2.399
     -
   * - ripple (mV)
     - 57
     - 83
     - 162
     -
     - 82
     -
   * - VDD current (uA)
     - 54.5
     - 52.1
     - 73.3
     -
     - 52.5
     -

The wake-up time agrees within 3.37% at tt (row model_wakeup, limit 15%), 3.69% at slow_cold and
4.33% at fast_hot. At slow_cold the model settles late enough that its last microsecond still holds
the end of the wake-up, which is why its ripple there is larger.

Each droop draws one packet on transistors as in the model, but the transistors' ripple at tt
(83 mV) is still above the model's (57 mV), and READY comes one CLK period later in the model at
slow_cold than in the wakeup bench. Neither difference has been traced.

Rows
----

Two rows read the bench: model_wakeup (the locked limit, 15% at tt) and model_regulation, the
project's own, which holds the model's average to the regulation window of 2.25 to 2.55 V at every
corner. The planted fault tests/faults/divider_cap_digits.patch swaps two digits of the lower divider
capacitor's side. The divider current and DC ratio do not move, but the characterised coupling falls
to 0.213, so the output overshoots after release. In the CI run of commit 3c670c2 signoff applied it
to a copy and the row failed (faults: 3 of 3 caught, also in the CI run of commit 754b884); run by
hand on a patched copy, the model's average read 2.751 V at tt and 2.614 V at slow_cold. Neither wake-up settled within the run, so the
bench left out the wake-up agreement.

Records
-------

These runs are too long for CI. ``make records`` runs them on the model with the tt parameters in
model/params and the 20 pF load, and writes the files below. Every figure in them comes from the
model.

.. list-table::
   :header-rows: 1

   * - file
     - run
   * - doc/model_regulation.csv, doc/model_regulation.png
     - loads of 0 to 20 uA, 100 us each at 1 ns resolution after 5 us of settling: 1 us averages,
       ripple, packets per microsecond, longest burst of packets, VDD current and efficiency
   * - doc/model_pdpulse.csv
     - PD pulses of 2 ns to 10 us from regulation at 10 uA: lowest VOUT, peak after the pulse, time
       back within 2.15 to 2.65 V, READY again, and the average 1.5 to 2.5 us after the pulse
   * - doc/model_steps.csv, doc/model_steps.png
     - 1 ms with a load step every 100 us: extremes, 1 us averages and VDD current of each step

In the model a PD pulse of any length parks the output and discharges the divider until the release
six edges later, so every pulse is followed by a full wake-up.
