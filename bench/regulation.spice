medboost regulation from a settled state
.param iload=10u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include settled.ic

vpd pd_source 0 0

* no load droops slowly, so it needs a whole skip period after the first microsecond
.param tstop={iload < 5u ? 9u : 3u}
.tran 0.2n {tstop}
.save v(vout) v(xdut.p1)

.control
run
set wr_singlescale
set wr_vecnames
wrdata regulation.txt v(vout) v(xdut.p1)
rusage time
.endc
.end
