divider and park switch, running and power-down
.include ../build/spice/divider.spice
.include ../build/spice/park_switch.spice
.include ../build/spice/comparator.spice
.include sg13g2_stdcell.spice

.param vhold=2.55

vdd vdd 0 {vdd}
vref vref 0 0.6

* divider running, in power-down, then released on a ramp
* The run starts from the running operating point, so the divider current is
* settled at once; from any other start the rhigh body capacitance takes
* microseconds to settle. VOUT is brought to VDD in power-down, as the park
* switch would hold it, so the source sees only leakage.
vpd pd_in 0 pulse(0 {vdd} 0.5u 200p 200p 1u 10u)
xbuf pd pd_in vdd 0 sg13g2_buf_4
vout vout 0 pwl(0 {vhold} 0.5u {vhold} 0.52u {vdd} 1.6u {vdd} 3.1u {vhold})
vsense vout vout_div 0
xdiv vout_div on_b pd tap 0 divider
xpark pd vout vdd on_b 0 park_switch
* the comparator loads the tap, strobe held low as in power-down
xcmp tap vref 0 cmp vdd 0 comparator

* park switch on a free output, 20 pF and 1 uA, entering power-down from 2.4 V
vpdp pdp_in 0 pulse(0 {vdd} 0.1u 200p 200p 10u 20u)
xbufp pdp pdp_in vdd 0 sg13g2_buf_4
xparkp pdp voutp vdd onbp 0 park_switch
xdivp voutp onbp pdp tapp 0 divider
xcmpp tapp vref 0 cmpp vdd 0 comparator
xload voutp 0 cap_cmim w=115.45e-6 l=115.45e-6 m=1
iload voutp 0 1u
.ic v(voutp)=2.4 v(xcmp.q)=0 v(xcmpp.q)=0

.save v(pd) v(vout) v(tap) v(on_b) i(vout) i(vsense) v(pdp) v(voutp) v(onbp) v(xparkp.park_gate) v(vdd)
.tran 1n 3.5u

.meas tran idiv_ua avg par('i(vsense)*1e6') from=0.3u to=0.45u
.meas tran vtap find v(tap) at=0.4u
.meas tran vtrip_v param='0.6*vhold/vtap'
.meas tran ipd_na avg par('-i(vout)*1e9') from=1.3u to=1.45u
.meas tran vtrip_ramp_v find v(vout) when v(tap)=0.6 rise=1 from=1.6u

.meas tran t_onb trig v(pdp) val={vdd/2} rise=1 targ par('v(voutp)-v(onbp)') val=0.05 fall=1
.meas tran t_onb_ns param='t_onb*1e9'
.meas tran t_gate trig v(pdp) val={vdd/2} rise=1 targ v(xparkp.park_gate) val=0.05 fall=1
.meas tran t_gate_ns param='t_gate*1e9'
.meas tran vpark_mv avg par('(v(voutp)-v(vdd))*1e3') from=3.0u to=3.4u

* The analysis runs from the control section so that its CPU time can be printed after it. quit
* keeps ngspice from running it a second time, as batch mode does for a deck with .meas lines,
* and exits non-zero after a failed run as batch mode would.
* Each par() of a measure is a node, pa_00 upward in the order of the deck, which only a batch run
* saves unasked. They are named here because save all slowed the offset runs by 7%.
.control
save v(pa_00) v(pa_01) v(pa_02) v(pa_03)
run
shell python3 $ROOT/scripts/ngspice_cpu.py
quit $sim_status
.endc
.end
