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

The figures come from one CI run (`.ci/run` on a clean clone of commit cb7c016, `signoff run` on both
configurations; that run ended in SIGNOFF FAIL before the pending list was brought up to it)
with the kit's models at its three corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, rhigh high,
MIM low) and fast_hot (ff, 1.32 V, 85 C, rhigh low, MIM high). The pump core is drawn: every
whole-macro row and the pump bench simulate Magic's extraction of it (with each device's fingers
merged into one instance, scripts/merge_fingers.py), while the clock driver, comparator, divider,
park switch and controller are simulated from their schematics. "stop" marks a run that ended with
ngspice's 'timestep too small' and gave no figure (doc/failures.rst, "Solver stops at the strobe").

| figure | limit | tt | slow_cold | fast_hot | bench of the CI run | netlist |
|---|---|---|---|---|---|---|
| VOUT 1 us after READY, 10 uA | 2.25 to 2.55 V | 2.424 V | 2.413 V | stop | wakeup | extracted core |
| wake-up time, 10 uA | 4 us | 0.751 us | 1.351 us | stop | wakeup | extracted core |
| ripple, 10 uA | 200 mV | 137 mV | 85 mV | stop | wakeup | extracted core |
| lowest 1 us average, 0 to 20 uA | 2.25 V | 2.412 V | 2.388 V (no load: stop) | 2.414 V | regulation | extracted core |
| highest 1 us average, 0 to 20 uA | 2.55 V | 2.545 V | 2.408 V (no load: stop) | 2.607 V (missed) | regulation | extracted core |
| packets for one droop, no load | 1 | 3 (missed) | stop | 3 (missed) | regulation | extracted core |
| mismatch, mean -3 to +3 sigma, 10 uA | 2.25 to 2.55 V | 2.303 to 2.549 V (27 of 30 samples; 3 stop) | | | regulation | extracted core |
| switch well forward bias in regulation, 0 and 20 uA | 400 mV | 307 mV | 183 mV (no load: stop) | 386 mV | regulation | extracted core |
| switch well forward bias flat out, VOUT 1.5 to 2.4 V | 400 mV | 250 mV | 168 mV | 351 mV | pump | extracted core |
| standby current, 100 nA load | 10 uA | 7.66 uA | | | standby | extracted core |
| power-down current, with Liberty leakage | 1 uA | 0.076 uA | 0.082 uA | 0.422 uA | powerdown | extracted core |
| VOUT - VDD in power-down after the supply ramp | 20 mV | 0.0008 mV | 0.0022 mV | 0.0007 mV | powerdown | extracted core |
| largest terminal voltage | 3.3 V | 2.60 V | 2.58 V | 2.76 V | stress | extracted core |
| VOUT - VDD at the end of a 10 us power-down | 20 mV | 0.005 mV | 0.006 mV | 0.014 mV | stress | extracted core |
| highest VOUT after a PD pulse of 2 ns to 500 ns | 2.65 V | 2.488 V | 2.445 V | 2.525 V | pdpulse | extracted core |
| back within 2.15 to 2.65 V after a PD pulse | 4 us | 0.73 us | 1.23 us | 0.48 us | pdpulse | extracted core |
| 1 us average 1.5 us after a PD pulse | 2.25 to 2.55 V | 2.412 to 2.413 V | 2.411 to 2.413 V | 2.420 to 2.430 V | pdpulse | extracted core |
| efficiency at 20 uA (stretch) | 35% | stop | | | efficiency | extracted core |
| comparator decision, 1 mV | 25 ns | 2.57 ns | 3.99 ns | 2.56 ns | comparator | schematic |
| comparator decision, 50 uV | 25 ns | 3.60 ns | 5.30 ns | 3.40 ns | comparator | schematic |
| comparator offset, sigma of 30 samples | 5 mV | 4.11 mV | | | offset | schematic |
| divider current at 2.55 V | 0.5 uA | 0.269 uA | 0.202 uA | 0.411 uA | divider | schematic |
| pump current flat out, VOUT at 2.4 V (stretch) | 20.4 uA | 57.7 uA | 31.2 uA | 89.5 uA | pump | extracted core |
| pump core alone, flat out at 2.4 V | 20.5 uA | 57.7 uA | 31.1 uA | 89.5 uA | pump, in signoff/pump_core.toml | extracted core |

The standby current divides into clock driver 4.46 uA, comparator 2.54 uA, pump input 0.41 uA and
controller 0.25 uA; the divider draws 0.26 uA from VOUT. The wake-up's worst well forward bias is
460 mV at tt and 384 mV at slow_cold; no row reads it. The drawn pump core measures 19,910 um2, passes
the kit's DRC and matches its schematic in LVS. The block benches (comparator, divider, pump,
powerdown) hold every row at the crossings of the ranges as well (doc/crossings.rst, `make crossings`). The rows that miss or stop, and the parts not built
yet (the real-number model, the controller's bench, reset test and flow), are listed with their
reasons in `signoff/pending`, which CI prints. Design failures are in doc/failures.rst and the
reviews in doc/design_review.rst.

![Drawn pump core](doc/pump_core_layout.png)

![VOUT and READY in the tt wake-up, 10 uA load](doc/wakeup_tt.png)

The wake-up plot is the tt wake-up that `make wakeup` ran in the same CI run (extracted pump core,
the other blocks from their schematics), drawn by scripts/plot_wakeup.py.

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
