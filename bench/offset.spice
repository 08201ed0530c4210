comparator input offset at the divider's tap, strobed by the clock driver, 0.6 V common mode
.include ../build/spice/comparator.spice
.include ../build/spice/clock_driver.spice
.include ../build/spice/divider.spice

* tap span around VREF and the divider's ratio at DC, to place the VOUT ramp
.param vspan=20m ratio=0.2524
.param tclk=50n tstart=20n tramp=1u

vdd vdd 0 {vdd}
vclock vclock 0 {vdd}
vdrive vdrive 0 {vdd}

* clock and clock driver, pump phases idle
* The strobe comes from the clock driver, as in the loop, because its edge rate sets how much
* of the clock switches' and precharge devices' mismatch reaches the decision.
vpulse pulse 0 pulse(0 {vdd} {tstart-0.3*tclk} 200p 200p {tclk/2-0.2n} {tclk})
xclk clk pulse vdrive 0 sg13g2_buf_4
vpd pd 0 0
ven en 0 0
xdriver clk pd en ck strobe p1 p2 vclock 0 clock_driver
xwire1 p1 0 cparasitic C=50f
xwire2 p2 0 cparasitic C=50f

* reference as in the macro
vref ref 0 0.6
rref ref inn 10k
xcref inn 0 cap_cmim w=36.5u l=36.5u

* VOUT ramp through the divider, which sources the tap as in the loop
* Its capacitors follow the ramp at once, and the kickback acts on the tap's own impedance. One
* decision every 25 ns steps the tap by 1 mV.
vout vout 0 pwl(0 {(0.6-vspan)/ratio} {tstart} {(0.6-vspan)/ratio} {tstart+tramp} {(0.6+vspan)/ratio})
xdivide vout 0 0 inp 0 divider

xdut inp inn strobe out vdd 0 comparator
xload1 load1 out vdrive 0 sg13g2_inv_1
xload2 load2 out vdrive 0 sg13g2_inv_1

.ic v(xdut.ln)=0 v(xdut.q)=0
.save v(strobe) v(out) v(inp) v(inn)
.tran 50p {tstart+tramp} 0 0.5n

* difference at the comparator's pins at the first high decision
.meas tran vtrip find par('v(inp)-v(inn)') when v(out)={vdd/2} rise=1 from={tstart}
.meas tran offset_mv param='1e3*vtrip'

* The analysis runs from the control section so that its CPU time can be printed after it. quit
* keeps ngspice from running it a second time, as batch mode does for a deck with .meas lines,
* and exits non-zero after a failed run as batch mode would.
* Each par() of a measure is a node, pa_00 upward in the order of the deck, which only a batch run
* saves unasked. They are named here because save all slowed the offset runs by 7%.
.control
save v(pa_00)
run
shell python3 $ROOT/scripts/ngspice_cpu.py
quit $sim_status
.endc
.end
