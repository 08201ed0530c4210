medboost regulation from a settled state
.param iload=10u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include settled.ic

vpd pd_source 0 0

* No load droops slowly, so it needs a whole skip period: from the settled start the first droop to
* the trip ends at about 9.2 us at slow_cold. Under load the loop settles within 0.3 us of the settled
* start, whatever the corner or mismatch sample, and one 1 us average follows.
.param tstop={iload < 5u ? 11u : 1.3u}
.tran {tmax} {tstop} 0 {tmax}
.save v(vout) v(xdut.p1)
.save v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xpump.a3) v(xdut.xpump.b3) v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.w1) v(xdut.xpump.w2) v(xdut.xpump.w3)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout) v(xdut.p1) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xpump.a3) v(xdut.xpump.b3) v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.w1) v(xdut.xpump.w2) v(xdut.xpump.w3)
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
