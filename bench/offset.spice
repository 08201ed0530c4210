comparator input offset on a slow differential ramp at 0.6 V common mode
.include ../build/spice/comparator.spice

.param tstrobe=25n tstart=20n
.param vspan=40m tramp=4u

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* strobe at the decision rate of the macro, through a kit buffer
vpulse pulse 0 pulse(0 {vdd} {tstart-0.1n} 200p 200p {tstrobe/2-0.2n} {tstrobe})
xstrobe strobe pulse vdrive 0 sg13g2_buf_4

* reference
vref ref 0 0.6
rref ref inn 10k
xcref inn 0 cap_cmim w=36.5u l=36.5u

* tap ramp from -vspan to +vspan
* The ramp moves the source and the bottom plate of the tap capacitor together, as in the comparator
* bench, so the tap follows it with no lag of its own.
vramp ramp 0 pwl(0 {-vspan} {tstart} {-vspan} {tstart+tramp} {vspan})
vtap tapsrc ramp 0.6
rtap tapsrc inp 100k
xctap inp ramp cap_cmim w=44.7u l=44.7u

xdut inp inn strobe out vdd 0 comparator
xload1 load1 out vdrive 0 sg13g2_inv_1
xload2 load2 out vdrive 0 sg13g2_inv_1

.ic v(xdut.ln)=0 v(xdut.q)=0
.save v(strobe) v(out) v(inp) v(inn)
* A 0.5 ns step limit keeps the run short. Steps of 50 ps gave the same trip within 1 uV.
.tran 50p {tstart+tramp} 0 0.5n

* input at the first high decision
* The ramp moves 20 uV in the few ns from the strobe edge to the output edge, well under the spread sought.
.meas tran vtrip find par('v(inp)-v(inn)') when v(out)={vdd/2} rise=1 from={tstart}
.meas tran offset_mv param='1e3*vtrip'

.end
