comparator decision time, tap kickback and supply current at 0.6 V common mode
.include ../build/spice/comparator.spice
.include ../build/spice/clock_driver.spice

.param vdiff=1m
.param tclk=50n tstart=15n

* supplies
vdd vdd 0 {vdd}
vclock vclock 0 {vdd}
vdrive vdrive 0 {vdd}

* clock and clock driver, pump phases idle
vpulse pulse 0 pulse(0 {vdd} {tstart-0.1n} 200p 200p {tclk/2-0.2n} {tclk})
xclk clk pulse vdrive 0 sg13g2_buf_4
vpd pd 0 0
ven en 0 0
xdriver clk pd en ck strobe p1 p2 vclock 0 clock_driver
xwire1 p1 0 cparasitic C=50f
xwire2 p2 0 cparasitic C=50f

* reference
vref ref 0 0.6
rref ref inn 10k
xcref inn 0 cap_cmim w=36.5u l=36.5u

* divider tap, sign of vdiff flipped 1 ns after each of the first clock edges
* The PWL moves the source and the bottom plate of the tap capacitor together, so the tap steps at once. The
* comparator input takes about a tenth of each step, so decisions see slightly less than vdiff. 100 kOhm stands in
* for the divider's 2.4 MOhm, through which the input pair's gate leakage (0.2 nA at fast_hot) would shift the tap by 0.5 mV.
vflip flip 0 pwl(0 0 {tstart-0.2*tclk} 0 {tstart-0.2*tclk+0.2n} {vdiff} {tstart+0.5*tclk+1n} {vdiff} {tstart+0.5*tclk+1.2n} {-vdiff} {tstart+1*tclk+1n} {-vdiff} {tstart+1*tclk+1.2n} {vdiff} {tstart+1.5*tclk+1n} {vdiff} {tstart+1.5*tclk+1.2n} {-vdiff} {tstart+2*tclk+1n} {-vdiff} {tstart+2*tclk+1.2n} {vdiff} {tstart+2.5*tclk+1n} {vdiff} {tstart+2.5*tclk+1.2n} {-vdiff} {tstart+3*tclk+1n} {-vdiff} {tstart+3*tclk+1.2n} {vdiff} {tstart+3.5*tclk+1n} {vdiff} {tstart+3.5*tclk+1.2n} {-vdiff} {tstart+4*tclk+1n} {-vdiff} {tstart+4*tclk+1.2n} {vdiff})
vtap tapsrc flip 0.6
rtap tapsrc inp 100k
xctap inp flip cap_cmim w=44.7u l=44.7u

xdut inp inn strobe out vdd 0 comparator
xload1 load1 out vdrive 0 sg13g2_inv_1
xload2 load2 out vdrive 0 sg13g2_inv_1

* The strobe rests high, so the operating point is itself a decision, on a zero input. The latch is started
* low so that the first strobe has to move out.
.ic v(xdut.ln)=0 v(xdut.q)=0
.save v(ck) v(strobe) v(out) v(inp) i(vdd)
.tran 20p {tstart+6*tclk}

* strobe edge and decision, each within its own half period
.meas tran strobe0 when v(strobe)={vdd/2} rise=1 from={tstart} to={tstart+0.5*tclk}
.meas tran out0 when v(out)={vdd/2} rise=1 from={tstart} to={tstart+0.5*tclk}
.meas tran strobe1 when v(strobe)={vdd/2} rise=1 from={tstart+0.5*tclk} to={tstart+0.5*tclk+0.5*tclk}
.meas tran out1 when v(out)={vdd/2} fall=1 from={tstart+0.5*tclk} to={tstart+0.5*tclk+0.5*tclk}
.meas tran strobe2 when v(strobe)={vdd/2} rise=1 from={tstart+1*tclk} to={tstart+1*tclk+0.5*tclk}
.meas tran out2 when v(out)={vdd/2} rise=1 from={tstart+1*tclk} to={tstart+1*tclk+0.5*tclk}
.meas tran strobe3 when v(strobe)={vdd/2} rise=1 from={tstart+1.5*tclk} to={tstart+1.5*tclk+0.5*tclk}
.meas tran out3 when v(out)={vdd/2} fall=1 from={tstart+1.5*tclk} to={tstart+1.5*tclk+0.5*tclk}
.meas tran strobe4 when v(strobe)={vdd/2} rise=1 from={tstart+2*tclk} to={tstart+2*tclk+0.5*tclk}
.meas tran out4 when v(out)={vdd/2} rise=1 from={tstart+2*tclk} to={tstart+2*tclk+0.5*tclk}
.meas tran strobe5 when v(strobe)={vdd/2} rise=1 from={tstart+2.5*tclk} to={tstart+2.5*tclk+0.5*tclk}
.meas tran out5 when v(out)={vdd/2} fall=1 from={tstart+2.5*tclk} to={tstart+2.5*tclk+0.5*tclk}
.meas tran strobe6 when v(strobe)={vdd/2} rise=1 from={tstart+3*tclk} to={tstart+3*tclk+0.5*tclk}
.meas tran out6 when v(out)={vdd/2} rise=1 from={tstart+3*tclk} to={tstart+3*tclk+0.5*tclk}
.meas tran strobe7 when v(strobe)={vdd/2} rise=1 from={tstart+3.5*tclk} to={tstart+3.5*tclk+0.5*tclk}
.meas tran out7 when v(out)={vdd/2} fall=1 from={tstart+3.5*tclk} to={tstart+3.5*tclk+0.5*tclk}
.meas tran strobe8 when v(strobe)={vdd/2} rise=1 from={tstart+4*tclk} to={tstart+4*tclk+0.5*tclk}
.meas tran out8 when v(out)={vdd/2} rise=1 from={tstart+4*tclk} to={tstart+4*tclk+0.5*tclk}
.meas tran t_resolve_ns param='1e9*max(max(max(max(max(max(max(max(out0-strobe0, out1-strobe1), out2-strobe2), out3-strobe3), out4-strobe4), out5-strobe5), out6-strobe6), out7-strobe7), out8-strobe8)'

* CLK edge to the latched decision, which the next edge must capture
.meas tran edge0 when v(ck)={vdd/2} cross=1 from={tstart+0*tclk-1n} to={tstart+0*tclk+2n}
.meas tran edge1 when v(ck)={vdd/2} cross=1 from={tstart+0.5*tclk-1n} to={tstart+0.5*tclk+2n}
.meas tran edge2 when v(ck)={vdd/2} cross=1 from={tstart+1*tclk-1n} to={tstart+1*tclk+2n}
.meas tran edge3 when v(ck)={vdd/2} cross=1 from={tstart+1.5*tclk-1n} to={tstart+1.5*tclk+2n}
.meas tran edge4 when v(ck)={vdd/2} cross=1 from={tstart+2*tclk-1n} to={tstart+2*tclk+2n}
.meas tran edge5 when v(ck)={vdd/2} cross=1 from={tstart+2.5*tclk-1n} to={tstart+2.5*tclk+2n}
.meas tran edge6 when v(ck)={vdd/2} cross=1 from={tstart+3*tclk-1n} to={tstart+3*tclk+2n}
.meas tran edge7 when v(ck)={vdd/2} cross=1 from={tstart+3.5*tclk-1n} to={tstart+3.5*tclk+2n}
.meas tran edge8 when v(ck)={vdd/2} cross=1 from={tstart+4*tclk-1n} to={tstart+4*tclk+2n}
.meas tran t_decision_ns param='1e9*max(max(max(max(max(max(max(max(out0-edge0, out1-edge1), out2-edge2), out3-edge3), out4-edge4), out5-edge5), out6-edge6), out7-edge7), out8-edge8)'

* tap disturbance once the flips have settled
.meas tran kick0 pp v(inp) from={tstart+4.5*tclk-1n} to={tstart+4.5*tclk+0.5*tclk-1n}
.meas tran kick1 pp v(inp) from={tstart+5*tclk-1n} to={tstart+5*tclk+0.5*tclk-1n}
.meas tran kick2 pp v(inp) from={tstart+5.5*tclk-1n} to={tstart+5.5*tclk+0.5*tclk-1n}
.meas tran kick_mv param='1e3*max(max(kick0, kick1), kick2)'

* supply current over four whole clock periods of alternating decisions
.meas tran ivdd avg i(vdd) from={tstart-0.25*tclk} to={tstart+3.75*tclk}
.meas tran ivdd_ua param='-1e6*ivdd'

* The analysis runs from the control section so that its CPU time can be printed after it. quit
* keeps ngspice from running it a second time, as batch mode does for a deck with .meas lines,
* and exits non-zero after a failed run as batch mode would.
.control
run
shell python3 $ROOT/scripts/ngspice_cpu.py
quit $sim_status
.endc
.end
