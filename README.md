# medboost

medboost is a hard-macro charge pump on IHP SG13G2. It lifts the write wordline supply of a gain-cell
eDRAM from the 1.08 to 1.32 V core supply to a regulated 2.4 V, for loads of 0 to 20 uA on 20 pF, from
0 to 85 C. It wakes from power-down in under 4 us and idles at a few microamps.

The design rests on four points:

1. A three-stage dual-path complementary pump in sg13_hv MOS. Each charge-transfer switch is gated by
   the flying node of the opposite path, so no stage loses a threshold. Each stage's NMOS pair sits in
   its own isolated p-well, which two small NMOS switch to the lower flying node, and each PMOS n-well
   is tied to the stage output. Both phase edges are slowed on purpose, the falling one most, so no
   switch junction is forward biased by more than 400 mV.
2. The pump's phase is a state that advances by one transition per CLK edge, so an isolated decision
   moves half a cycle's charge and both phase states are rest states.
3. A clocked StrongARM comparator decides late in each half cycle, after the packet of that edge has
   reached VOUT, and the next edge acts on the decision. One droop therefore draws one packet.
4. In power-down the output is parked at VDD by a PMOS driven from a level shifter on VOUT, and the
   divider is cut off at its top and discharged, so that its capacitor ratio sets the tap at release.
   Both follow the controller's release (hold) rather than PD, so that a PD pulse of any length leaves
   the divider empty: the release comes six clock edges after PD falls.

```
 CLK --> clock_driver ---strobe----------------------> comparator <-- VREF (0.6 V, 2 pF)
  PD -+-> (input gate, phase state, ---p1, p2---> pump_core ---> VOUT ---> divider ---tap--+
      |    strobe delay, non-overlap,            (3 stages,       |      (top switch,       |
      |    drivers)  ^ en                         2 paths)        |       rhigh + MIM)      | cmp
      |              |                                            |       on_b ^   ^ hold   v
      +--------------+---------- medboost_ctrl (sg13g2_stdcell) --|------------|---+------> READY
                                          | hold                  |            |
                                          +--> park_switch -------+------------+
                                               (hv level shifter on VOUT, park PMOS)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| VOUT | output | 2.4 V | regulated write wordline supply, 0 to 20 uA |
| CLK | input | VDD logic | 20 MHz, 50% duty cycle |
| VREF | input | 0.6 V | reference, decoupled by 2 pF inside the macro |
| PD | input | VDD logic | power-down, asserted high, asynchronous; must be high while VDD rises |
| READY | output | VDD logic | set at the first comparator trip after release, cleared by PD |

## Results

doc/datasheet.rst is the reference manual, with every figure at the three corners and the curves. Its
figures come from one run of CI (`.ci/run` on a clean clone of commit c3b2de3, `signoff run` on both
configurations) with the kit's models at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, rhigh high,
MIM low) and fast_hot (ff, 1.32 V, 85 C, rhigh low, MIM high). The pump core is drawn, and every
whole-macro row and the pump bench simulate Magic's extraction of it; the other analog blocks are
simulated from their schematics. In every whole-macro run the controller's four registers and their
next-state logic run in Icarus inside ngspice (d_cosim), from the same synthesised netlist, while
its clock gate and the gates that drive en, hold and the clock gate's enable stay kit-cell
transistors.

| figure | limit | tt | slow_cold | fast_hot | bench | netlist |
|---|---|---|---|---|---|---|
| wake-up time from a settled power-down (every pump node at VDD), 10 uA | 4 us | 0.750 us | 1.351 us | 0.550 us | wakeup | extracted core |
| VOUT 1 us after READY, 10 uA | 2.25 to 2.55 V | 2.391 V | 2.382 V | 2.404 V | wakeup | extracted core |
| ripple, 10 uA | 200 mV | 86 mV | 55 mV | 114 mV | wakeup | extracted core |
| packets per droop, 0 and 10 uA and after READY | 1 | 1 | 1 | 1 | regulation, wakeup | extracted core |
| 1 us averages, 0 to 20 uA | 2.25 to 2.55 V | 2.382 to 2.447 V | 2.370 to 2.427 V | 2.385 to 2.466 V | regulation | extracted core |
| mismatch, mean -3 to +3 sigma, 10 uA | 2.25 to 2.55 V | 2.344 to 2.444 V | | | regulation | extracted core |
| standby current, 100 nA load | 10 uA | 8.44 uA | | | standby | extracted core |
| power-down current | 1 uA | 0.073 uA | 0.077 uA | 0.273 uA | powerdown | extracted core |
| largest terminal voltage | 3.3 V | 2.51 V | 2.49 V | 2.52 V | stress | extracted core |
| comparator offset, sigma of 30 samples | 5 mV | 4.93 mV | | | offset | schematic |
| efficiency at 20 uA (stretch) | 35% | 41.6% | | | efficiency | extracted core |
| model's wake-up against the transistors' | 15% at tt | 3.4% | | | model | model against extracted core |

Every row is met in that run, with SIGNOFF PASS on both configurations and every planted fault
caught. Each droop draws one packet at no load and at 10 uA at every corner, and after READY in the
wake-up runs; at 20 uA and slow_cold, where the pump runs two slots in three, droops draw two. The
CI run of commit 5743f48, which adds only the rows decision_in_half_period and documents, gave
SIGNOFF PASS on both configurations with every other figure the same; medboost's two configurations
took 10,469 CPU seconds of ngspice there, within their budget of 14,500, and the whole run took 26.1
minutes on this 8-core machine. The open items, among them CI's time on a 2-core machine once the
twin is built, the twin itself, a 50 uV decision that ends 0.6 ns past its row's bound at the
slow_hot crossing, and the isolation checks that signoff can't make, are in `signoff/pending`, which
CI prints. The controller passes its testbench and reset test and routes through the kit's OpenROAD
flow with positive slack at both corners. The drawn pump core measures 19,910 um2, passes the kit's
DRC, matches its schematic in LVS, and each of its deep n-wells is tied to its stage output. Design
failures are in doc/failures.rst and the reviews in doc/design_review.rst.

![Drawn pump core](doc/pump_core_layout.png)

![VOUT and READY in the tt wake-up, 10 uA load](doc/wakeup_tt.png)

The wake-up plot is the tt run of `make wakeup` in the same CI run (extracted pump core, the other
analog blocks from their schematics, the controller's registers in Icarus), drawn by
scripts/plot_wakeup.py.

## Running it

Two commands on a fresh machine with the tools below, from the top of the repository:

    make wakeup    # tt wake-up of the whole macro on transistors: prints its figures, plots build/wakeup_tt.png
    make check     # builds everything, runs the pytest suite, then signoff run on each configuration in signoff/ in turn

Both install the Python packages of requirements.txt first. `make check` is the project's test
command; CI runs both commands. `make check` runs the configurations one after another, each on
every core, and scripts/cpu_times.py then prints each bench's CPU seconds of ngspice, each
configuration's total against its budget (medboost's two at most 14,500, the twin's at most 12,000),
the runs over 20 CPU minutes, and each bench's wall-time limit against its longest run. A run that
prints no CPU figure fails. Runs that are too long for CI are make targets with committed results:

| target | what it runs | result |
|---|---|---|
| `make sweeps` | whole-macro sweeps of load, supply, temperature and PD pulse length | doc/sweeps.rst |
| `make crossings` | the block benches at the crossings of the ranges | doc/crossings.rst |
| `make mismatch_corners` | the mismatch row's 30 samples at slow_cold and fast_hot | doc/mismatch_corners.rst |
| `make records` | the real-number model over 100 us of load, a PD pulse sweep and 1 ms of load steps | doc/model_*.csv, doc/model_*.png |
| `make model` | the model bench at tt, whose parameters become model/params | model/params/medboost_params.svh |
| `make datasheet_plots` | the datasheet's curves from the last `make check` and `make sweeps` | doc/datasheet_*.png |
| `make settled` | the settled state that the short whole-macro benches start from (after any block change) | bench/settled.ic |
| `make logic`, `make flow` | the controller's testbench and reset test, and its OpenROAD flow, outside signoff | build/ |

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked limits
in `signoff/medboost.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the list in `signoff/pending`, which CI prints.

It also needs ngspice 45 with the kit's OSDI models and its XSPICE d_cosim with Icarus's libvvp (for
the controller's registers in every whole-macro run), xschem, Yosys with read_slang, Magic, Netgen and
KLayout for the drawn pump core, Icarus Verilog for the model, the controller's testbench and its
co-simulated registers,
OpenROAD-flow-scripts in `FLOW_HOME` for the controller's flow, the IHP SG13G2 kit under `PDK_ROOT`,
and Python 3 with numpy, pytest and matplotlib. The schematic pictures (`make schematic_plots`) also
need xvfb-run.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pump_core, clock_driver (with its sheets clock_register, clock_latch, clock_nonoverlap, clock_taper, clock_strobe), comparator, divider, park_switch |
| spice/ | medboost.spice, the only level above the leaves |
| rtl/ | the wake-up sequencer and pulse-skip controller in SystemVerilog |
| model/ | the real-number SystemVerilog model, its characterisation bench and records, and the tt parameters |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| layout/ | the Magic Tcl script that draws the pump core, and its picture's script |
| bench/ | ngspice decks, one per figure group |
| measure/ | the Python measurement package run after the whole-macro benches |
| scripts/ | synthesis, the controller's split into kit cells and co-simulated registers, settled state, isolation tie check, CPU time log, crossings, plots |
| tests/ | pytest suite; tests/cases/ holds its synthetic inputs, tests/faults/ the planted faults, tests/logic/ the controller's reset test and testbench |
| signoff/ | medboost.toml (the whole macro), pump_core.toml (the drawn core and the pump bench's rows), the locked limits and the pending list |
| doc/ | datasheet, model reference, design review, failure notes, corner crossings, sweeps, plots |
