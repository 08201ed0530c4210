# medboost

medboost is a hard-macro charge pump on IHP SG13G2. It lifts the write wordline supply of a gain-cell
eDRAM from the 1.08 to 1.32 V core supply to a regulated 2.4 V, for loads of 0 to 20 uA on 20 pF, from
0 to 85 C. It wakes from power-down in under 4 us and idles at a few microamps.

The design rests on four points:

1. A three-stage dual-path complementary pump in sg13_hv MOS. Each charge-transfer switch is gated by
   the flying node of the opposite path, so no stage loses a threshold. Each stage's NMOS pair sits in
   its own isolated p-well, which two small NMOS switch to the lower flying node, and each PMOS n-well
   is tied to the stage output. The falling phase edges are ramped, so no switch junction is forward
   biased by more than 400 mV.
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
| PD | input | VDD logic | power-down, asserted high, asynchronous |
| READY | output | VDD logic | set at the first comparator trip after release, cleared by PD |

## Results

Every figure comes from the schematic (no block is drawn yet), simulated by `signoff` with the kit's
models at its three corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, rhigh high, MIM low) and
fast_hot (ff, 1.32 V, 85 C, rhigh low, MIM high). The run column names the bench and how it was run:
CI is `signoff run signoff/medboost.toml`, sim is `signoff sim signoff/medboost.toml BENCH`.

| figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| VOUT 1 us after READY, 10 uA | 2.25 to 2.55 V | 2.365 V | 2.368 V | 2.374 V | wakeup, CI |
| wake-up time, 10 uA | 4 us | 0.52 us | 0.90 us | 0.35 us | wakeup, CI |
| ripple, 10 uA | 200 mV | 105 mV | 97 mV | 141 mV | wakeup, CI |
| lowest 1 us average, 0 to 20 uA | 2.25 V | 2.355 V | 2.345 V | 2.359 V | regulation, CI |
| highest 1 us average, 0 to 20 uA | 2.55 V | 2.424 V | 2.409 V | 2.447 V | regulation, CI |
| packets for one droop, no load | 1 | 1 | 1 | 1 | regulation, CI |
| mismatch, mean -3 to +3 sigma, 30 samples, 10 uA | 2.25 to 2.55 V | 2.231 to 2.480 V (missed) | | | regulation, CI |
| standby current, 100 nA load | 10 uA | 9.04 uA | | | standby, sim |
| power-down current, with Liberty leakage | 1 uA | 0.073 uA | 0.067 uA | 0.348 uA | powerdown, CI |
| VOUT - VDD in power-down after the supply ramp | 20 mV | 0.001 mV | 0.002 mV | 0.0004 mV | powerdown, CI |
| largest terminal voltage | 3.3 V | 2.64 V | | | stress, sim |
| efficiency at 20 uA (stretch) | 35% | 40.2% | | | efficiency, sim |
| comparator decision, 1 mV | 25 ns | 2.53 ns | 3.96 ns | 2.61 ns | comparator, sim |
| comparator decision, 50 uV | 25 ns | 3.49 ns | 5.21 ns | 3.44 ns | comparator, sim |
| divider current at 2.55 V | 0.5 uA | 0.268 uA | 0.202 uA | 0.410 uA | divider, sim |
| pump current flat out, VOUT at 2.4 V | 20.4 uA (stretch) | 63.6 uA | 37.7 uA | 95.6 uA | pump, sim |
| switch well forward bias, flat out | 400 mV | 655 mV (missed) | 519 mV (missed) | 758 mV (missed) | pump, sim |

The standby current divides into clock driver 5.84 uA, comparator 2.58 uA, pump input 0.38 uA and
controller 0.24 uA; the divider draws 0.25 uA from VOUT. The figures at slow_cold and fast_hot that
this table leaves blank are printed by every CI run. The rows that miss, and the parts that are not
built yet (layout, the real-number model, the controller's bench, reset test and flow), are listed
with their reasons in `signoff/pending`. Design failures met so far are in doc/failures.rst, and the
review of the plan in doc/design_review.rst.

![VOUT and READY in the tt wake-up, 10 uA load](doc/wakeup_tt.png)

The plot is the tt wake-up of the CI run (wakeup bench, schematic), drawn by scripts/plot_wakeup.py.

## Running it

Two commands on a fresh machine with the tools below, from the top of the repository:

    make wakeup    # tt wake-up of the whole macro on transistors: prints its figures, plots build/wakeup_tt.png
    make check     # builds everything, runs the pytest suite, then signoff run on each configuration in signoff/

Both install the Python packages of requirements.txt first. `make check` is the project's test
command; CI runs both commands. Runs that are too long for CI are make targets with committed
results: `make crossings` runs the block benches at the crossings of the ranges and writes
doc/crossings.rst, and `make settled` renews the settled state that the short whole-macro benches
start from (rerun it after any change to a block).

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked limits
in `signoff/medboost.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the list in `signoff/pending`, which CI prints.

It also needs ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Magic, Netgen and
KLayout for the drawn pump core, the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with numpy, pytest
and matplotlib. The schematic pictures (`make schematic_plots`) also need xvfb-run.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pump_core, clock_driver (with its sheets clock_register, clock_latch, clock_nonoverlap, clock_taper, clock_strobe), comparator, divider, park_switch |
| spice/ | medboost.spice, the only level above the leaves |
| rtl/ | the wake-up sequencer and pulse-skip controller in SystemVerilog |
| layout/ | the Magic Tcl script that draws the pump core, and its picture's script |
| bench/ | ngspice decks, one per figure group |
| measure/ | the Python measurement package run after the whole-macro benches |
| scripts/ | synthesis, netlist writer, settled state, CPU time log, crossings, plots |
| tests/ | pytest suite; tests/cases/ holds its synthetic waveforms, tests/faults/ the planted faults |
| signoff/ | medboost.toml (the whole macro), pump_core.toml (the drawn core), the locked limits and the pending list |
| doc/ | design review, failure notes, corner crossings, plots |
