medboost power-down pulse from regulation, 10 uA load
.param iload=10u tpd=20n
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include settled.ic

* pulse at 0.2 us, then 3 us for the output to come back and be averaged
vpd pd_source 0 pwl(0 0 0.2u 0 0.2002u {vdd} {0.2u+tpd} {vdd} {0.2002u+tpd} 0)

.tran 0.2n {3.2u+tpd} 0 1n
.save v(vout) v(ready) v(pd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pdpulse.txt v(vout) v(ready) v(pd)
rusage time
.endc
.end
