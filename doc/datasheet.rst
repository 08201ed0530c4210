medboost
========

medboost is a hard-macro charge pump on IHP SG13G2. It supplies the write wordline of a gain-cell
eDRAM with a regulated 2.4 V from the 1.08 to 1.32 V core supply, for loads of 0 to 20 uA on 20 pF,
from 0 to 85 C. It wakes from power-down in under 4 us and idles at a few microamps.

The pump is a three-stage dual-path complementary charge pump in sg13_hv MOS with 2.7 pF cap_cmim
flying capacitors. Each charge-transfer switch is gated by the flying node of the opposite path, so
no stage loses a threshold. Each stage's NMOS pair sits in its own isolated p-well, which two small
NMOS switch to the lower flying node, and each PMOS n-well is tied to the stage output. A clocked
StrongARM comparator compares a quarter of VOUT with VREF late in each half cycle, and the pump's
phase state advances by one transition at the next CLK edge only when the comparator found VOUT
low, so an isolated decision moves half a cycle's charge. A controller in sg13g2_stdcell runs the
pump flat out after power-down until the comparator first trips, then asserts READY.

Block diagram
-------------

::

     CLK --> clock_driver ---strobe----------------------> comparator <-- VREF (0.6 V, 2 pF)
      PD -+-> (input gate, phase state, ---p1, p2---> pump_core ---> VOUT ---> divider ---tap--+
          |    strobe delay, non-overlap,            (3 stages,       |      (top switch,       |
          |    drivers)  ^ en                         2 paths)        |       rhigh + MIM)      | cmp
          |              |                                            |       on_b ^   ^ hold   v
          +--------------+---------- medboost_ctrl (sg13g2_stdcell) --|------------|---+------> READY
                                              | hold                  |            |
                                              +--> park_switch -------+------------+
                                                   (hv level shifter on VOUT, park PMOS)

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply
   * - VOUT
     - output
     - 2.4 V
     - regulated write wordline supply, 0 to 20 uA
   * - CLK
     - input
     - VDD logic
     - 20 MHz, 50% duty cycle
   * - VREF
     - input
     - 0.6 V
     - reference, decoupled by 2 pF inside the macro
   * - PD
     - input
     - VDD logic
     - power-down, asserted high, asynchronous; must be high while VDD rises
   * - READY
     - output
     - VDD logic
     - set at the first comparator trip after release, cleared by PD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 85 C
   * - CLK
     - 20 MHz, 50% duty cycle, from a driver with edges of a few hundred ps
   * - VREF
     - 0.6 V through up to 10 kOhm
   * - load on VOUT
     - 0 to 20 uA with 20 pF to VSS

The three corners of every figure below are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, rhigh
high, MIM low) and fast_hot (ff, 1.32 V, 85 C, rhigh low, MIM high), with the kit's models.

Electrical characteristics
--------------------------

The figures come from one run of CI (``.ci/run`` on a clean clone of commit c3b2de3, ``signoff run``
on both configurations). The pump core in every whole-macro row and in the pump bench is Magic's
extraction of the drawn core; the clock driver, comparator, divider and park switch are simulated
from their schematics. The controller's clock gate and the gates that drive en, hold and the clock
gate's enable are kit-cell transistors in every whole-macro run, and its four registers and their
next-state logic run in Icarus inside ngspice (d_cosim) from the same synthesised netlist, with their
Liberty leakage added to the supply figures.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - quantity, condition
     - limit
     - tt
     - slow_cold
     - fast_hot
     - bench
   * - wake-up time from a settled power-down (every pump node at VDD), 10 uA
     - 4 us
     - 0.750 us
     - 1.351 us
     - 0.550 us
     - wakeup
   * - VOUT averaged over 1 us from 1 us after READY, 10 uA
     - 2.25 to 2.55 V
     - 2.391 V
     - 2.382 V
     - 2.404 V
     - wakeup
   * - ripple, 10 uA
     - 200 mV
     - 86 mV
     - 55 mV
     - 114 mV
     - wakeup
   * - lowest and highest 1 us average, no load
     - 2.25 to 2.55 V
     - 2.382 to 2.447 V
     - 2.381 to 2.427 V
     - 2.385 to 2.466 V
     - regulation
   * - 1 us average, 10 uA
     - 2.25 to 2.55 V
     - 2.399 V
     - 2.382 V
     - 2.416 V
     - regulation
   * - 1 us average, 20 uA
     - 2.25 to 2.55 V
     - 2.382 V
     - 2.370 V
     - 2.401 V
     - regulation
   * - mismatch, mean -3 to +3 sigma of 30 samples, 10 uA
     - 2.25 to 2.55 V
     - 2.344 to 2.444 V (mean 2.395 V, sigma 16.7 mV)
     -
     -
     - regulation
   * - packets for one droop, no load and 10 uA
     - 1
     - 1
     - 1
     - 1
     - regulation
   * - packets for one droop after READY, 10 uA
     - 1
     - 1
     - 1
     - 1
     - wakeup
   * - packets for one droop, 20 uA (printed)
     -
     - 1
     - 2
     - 1
     - regulation
   * - switch well forward bias in regulation, 0 and 20 uA
     - 400 mV
     - 269 mV
     - 223 mV
     - 365 mV
     - regulation
   * - switch well forward bias flat out, VOUT 1.5 to 2.4 V
     - 400 mV
     - 243 mV
     - 198 mV
     - 317 mV
     - pump (pump_core configuration)
   * - standby current, 100 nA load
     - 10 uA
     - 8.44 uA
     -
     -
     - standby
   * - power-down current, with the controller's Liberty leakage
     - 1 uA
     - 0.073 uA
     - 0.077 uA
     - 0.273 uA
     - powerdown
   * - largest voltage across a device's terminals
     - 3.3 V
     - 2.51 V
     - 2.49 V
     - 2.52 V
     - stress
   * - highest VOUT after a PD pulse of 2 ns, 10 ns or 500 ns, 10 uA
     - 2.65 V
     - 2.428 V
     - 2.403 V
     - 2.457 V
     - pdpulse
   * - back within 2.15 to 2.65 V after a PD pulse
     - 4 us
     - 0.731 us
     - 1.233 us
     - 0.555 us
     - pdpulse
   * - efficiency at 20 uA (stretch)
     - 35%
     - 41.6%
     -
     -
     - efficiency
   * - flat-out output current, VOUT held at 2.4 V
     - 20.5 uA
     - 57.6 uA
     - 31.2 uA
     - 89.0 uA
     - pump (pump_core configuration)
   * - comparator decision, 1 mV and 50 uV
     - 25 ns
     - 2.77, 3.97 ns
     - 4.17, 5.65 ns
     - 2.79, 3.92 ns
     - comparator (schematic)
   * - CLK edge to the comparator's decision, 1 mV and 50 uV
     - 24 ns
     - 14.2, 15.4 ns
     - 17.6, 19.1 ns
     - 17.0, 18.1 ns
     - comparator (schematic)
   * - comparator offset, sigma of 30 samples, strobed and fed as in the loop
     - 5 mV
     - 4.93 mV
     -
     -
     - offset (schematic)
   * - divider current at 2.55 V
     - 0.5 uA
     - 0.271 uA
     - 0.204 uA
     - 0.414 uA
     - divider (schematic)
   * - model's wake-up against the transistors'
     - 15% (tt)
     - 3.37%
     - 3.69%
     - 4.33%
     - model (tt); model against wakeup

The row of the CLK edge to the comparator's decision comes from the CI run of commit 5743f48, whose
comparator bench measures it and whose other figures equal those above; it is 22.4 and 24.6 ns at
the slow_hot crossing (doc/crossings.rst).
The standby current divides into clock driver 3.56 uA, comparator 4.18 uA, pump input 0.46 uA and
controller 0.24 uA (its clock gate and gates on transistors, plus 0.0024 uA of Liberty leakage for
its registers), and the divider draws 0.26 uA from VOUT. In the first packets of a wake-up the
switch wells see up to 405, 361 and 466 mV of forward bias at tt, slow_cold and fast_hot (wakeup
bench, printed without a limit, since the specification's row covers flat out and regulation), and
517 to 580 mV on the schematic core in hand-run copies of those decks before the changes of this run
(the extraction lacks the schematic's estimated isolation junctions; doc/failures.rst, "Isolation
box stops the transient"). Sweeps of load, supply, temperature and PD pulse length on transistors
are in doc/sweeps.rst, the corner crossings of the block benches in doc/crossings.rst, and the
mismatch run at slow_cold and fast_hot in doc/mismatch_corners.rst.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the noise
of the regulated output is an estimate. The noise bench (bench/noise.spice) runs .noise on the
divider, the reference network (10 kOhm and the 2 pF decoupling) and the comparator's input pair in
precharge, and refers the noise between the comparator's inputs to VOUT through the divider's ratio.
``signoff sim signoff/medboost.toml noise`` gives 60.4 uV rms between the comparator's inputs and
241 uV rms at VOUT at tt (242 and 251 uV at slow_cold and fast_hot), integrated from 1 Hz to 10 GHz on
the schematic, which is about the kT/C of the tap and of the reference capacitor. CI does not run this
bench, since no row reads it. The comparator's own
noise is not included. It is well under the ripple, which sets the output's spread.

Curves
------

The curves are drawn by scripts/datasheet_plots.py (``make datasheet_plots``) from the run folders of
the CI run of commit c3b2de3 and of ``make sweeps`` on commit dbc8f11, whose circuits are the same.
Every curve is from transistors, with the pump core extracted and the other blocks from their
schematics.

.. image:: datasheet_wakeup.png

Wake-up from power-down at 10 uA. PD is released at 0.5 us; the grey band is 2.15 to 2.65 V.

.. image:: datasheet_ripple.png

VOUT over 1 us in regulation at 10 uA, from 1 us after READY, at each corner.

.. image:: datasheet_load.png

Regulated output against load: the average over the run and the lowest and highest 1 us averages,
from the regulation bench at 0, 10 and 20 uA (CI) and at 2.5, 5, 10, 15 and 20 uA (doc/sweeps.rst).

.. image:: datasheet_efficiency.png

Efficiency against load at tt, over whole skip periods (doc/sweeps.rst).

.. image:: datasheet_supply.png

VDD current in power-down at each corner, in standby (100 nA load) and at 20 uA, at tt.

Layout
------

The pump core is drawn in Magic by layout/pump_core.tcl (``make layout``) with the kit's device
procedures. It measures 19,910 um2, passes the kit's DRC with no error, matches its schematic in LVS,
and its C-only extraction stands in for the schematic in every whole-macro run. The clock driver,
comparator, divider, park switch and controller are not drawn; the controller has been through the
kit's OpenROAD flow on its own (flow/run.sh), which routes it on a 1,040 um2 die with 368 um2 of
cells, no routing violation, and setup and hold slack of at least 4.57 and 0.17 ns at the slow and
fast corners with a 5% derate.

.. image:: pump_core_layout.png

Model
-----

model/medboost.sv is a real-number SystemVerilog model for chip simulations, with the controller's
own RTL inside (doc/model.rst). It compiles with Icarus::

    iverilog -g2012 -I model/params model/medboost.sv model/sg13g2_lgcp_1.sv rtl/medboost_ctrl.sv

Its ports are those of the macro, with vdd, vout and vref as reals, plus a real input iload for the
load current; the load capacitance is a parameter (20 pF). model/params holds the tt parameters; the
model bench writes a parameter file at any corner from its block runs. PD must rise after time zero,
since the controller's reset acts on its edge.

Integration notes
-----------------

Decoupling
  VOUT needs its 20 pF load capacitance close to the macro, since every figure here assumes it. A
  packet of one half cycle lifts 20 pF by 40 to 100 mV, so a smaller capacitance raises the ripple in
  proportion. VDD needs local decoupling for the phase drivers, which draw about 0.4 mA while the pump
  runs flat out (pump bench at fast_hot, idd_ua).

VREF
  VREF is a 0.6 V input to the comparator's input pair, decoupled inside the macro by 2 pF. The
  benches drive it through 10 kOhm. Its error moves VOUT by four times as much, and its noise adds to
  the threshold's (Noise, above).

Power-down timing
  PD is asynchronous. While it is high the clock driver ignores CLK, the pump rests, the comparator
  rests in precharge, the divider is cut off and discharged, and the park switch holds VOUT at VDD.
  After PD falls the controller waits six rising CLK edges, 225 to 300 ns, before it reconnects the
  divider and releases the pump, so a PD pulse of any length leaves the divider empty. READY falls
  with PD and rises at the first comparator trip after the release. The pump's phases return to
  their reset state in power-down, which can cost one packet while VOUT is being parked.
  PD is the controller's only reset, so it must be high while VDD rises and until VDD is within
  its range. Power-up with PD low fails: the controller can start with READY high and the pump
  held, which leaves VOUT parked at VDD until PD is pulsed. A release soon after VDD rises wakes
  more slowly than the settled power-down of the wake-up row, since the pump must first charge its
  inner nodes.

Stopped clock
  With CLK stopped at either level the phases hold their state and no packet is moved, so VOUT
  droops by the load current over 20 pF, 0.5 V/us at 10 uA. The comparator decides only at the
  strobe that follows each CLK edge, and READY stays as it was. CLK must therefore run whenever the
  load draws current; after a stop the first edges run the pump flat out until the comparator trips.

Verification status
-------------------

Every row of the specification's table holds at the three corners in the run above, and the
mismatch row holds over its 30 samples, which also all finish at slow_cold and fast_hot
(doc/mismatch_corners.rst). That run gave SIGNOFF PASS on both configurations.
The parts of the specification that are not met (among them
CI's time on a 2-core machine once the twin is built) and the checks that signoff can't make on this
design are listed with their reasons in signoff/pending.
The design failures and their fixes are in doc/failures.rst and the design reviews in
doc/design_review.rst.
