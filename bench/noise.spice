medboost threshold noise: divider and reference network at the comparator's inputs
.include ../build/spice/divider.spice
.include ../build/spice/park_switch.spice
.include ../build/spice/comparator.spice

.param vhold=2.4

vdd vdd 0 {vdd}
vout vout 0 dc {vhold} ac 1

* running, strobe low, so the comparator loads both inputs with its precharged input pair
vpd pd 0 0
xdiv vout on_b pd tap 0 divider
xpark pd vout vdd on_b 0 park_switch
vref vref_source 0 0.6
rref vref_source vref 10k
xcref vref 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcmp tap vref 0 cmp vdd 0 comparator

* The pulse-skipping loop has no small-signal model, and its devices are silent in a transient run.
* This is the noise that the divider's and the reference's resistors put on the comparator's
* decision, referred to VOUT through the divider's ratio; the comparator's own noise is left out.
.control
set num_threads=1
op
let ratio = v(tap) / v(vout)
noise v(tap, vref) vout dec 20 1 10g
setplot noise2
let input_uv = 1e6 * onoise_total
let vout_uv = input_uv / op1.ratio
echo "noise_in_uv = $&input_uv"
echo "noise_vout_uv = $&vout_uv"
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
