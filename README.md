# medboost

medboost is a hard-macro charge pump on IHP SG13G2. It lifts the write wordline supply of a gain-cell
eDRAM from the 1.08 to 1.32 V core supply to a regulated 2.4 V, for loads of 0 to 20 uA on 20 pF, from
0 to 85 C. It wakes from power-down in under 4 us and idles at a few microamps.

The design rests on four points:

1. A three-stage dual-path complementary pump in sg13_hv MOS. Each charge-transfer switch is gated by
   the flying node of the opposite path, so no stage loses a threshold. Each stage's NMOS pair sits in
   an isolated p-well tied to the stage input, and each PMOS n-well is tied to the stage output.
2. The pump's phase is a state that advances by one transition per CLK edge, so an isolated decision
   moves half a cycle's charge and both phase states are rest states.
3. A clocked StrongARM comparator decides late in each half cycle, after the packet of that edge has
   reached VOUT, and the next edge acts on the decision. One droop therefore draws one packet.
4. In power-down the output is parked at VDD by a PMOS driven from a level shifter on VOUT, and the
   divider is cut off at its top and discharged, so that its capacitor ratio sets the tap at release.

```
 CLK --> clock_driver --strobe----------------------> comparator <-- VREF (0.6 V, 2 pF)
  PD -+->  (input gate, phase state,  --p1, p2--> pump_core --> VOUT --> divider --tap--+
      |     strobe delay, non-overlap,            (3 stages,    |      (top switch,     |
      |     drivers)   ^ en                        2 paths)     |       rhigh + MIM)    | cmp
      |                |                                        |          ^ on_b       v
      +----------------+--------------- medboost_ctrl (sg13g2_stdcell) ----+------------> READY
      +--> park_switch (hv level shifter on VOUT, park PMOS) ---+----------+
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

RESULTS_TABLE

## Running it

Two commands on a fresh machine with the tools below, from the top of the repository:

    make wakeup    # tt wake-up of the whole macro on transistors: prints its figures, plots build/wakeup_tt.png
    make check     # builds everything, runs the pytest suite, then signoff run on each configuration in signoff/

`make check` is the project's test command and the one that CI runs.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked limits
in `signoff/medboost.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the list in `signoff/pending`, which CI prints.

It also needs ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, the IHP SG13G2 kit
under `PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: pump_core, clock_driver, comparator, divider, park_switch |
| spice/ | medboost.spice, the only level above the leaves |
| rtl/ | the wake-up sequencer and pulse-skip controller in SystemVerilog |
| bench/ | ngspice decks, one per figure group |
| measure/ | the Python measurement package run after the whole-macro benches |
| scripts/ | synthesis, netlist writer, settled state, CPU time log, plot |
| tests/ | pytest suite; tests/cases/ holds its synthetic waveforms, tests/faults/ the planted faults |
| signoff/ | medboost.toml, the locked limits and the pending list |
| doc/ | design review, failure notes |
