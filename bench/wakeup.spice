medboost wake-up from power-down, 10 uA load
.param iload=10u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include parked.ic

* released at 0.5 us
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)

.tran 0.2n 7u 0 1n
.save v(vout) v(ready) v(xdut.p1)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(vout) v(ready) v(xdut.p1)
rusage time
.endc
.end
