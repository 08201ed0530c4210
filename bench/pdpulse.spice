medboost power-down pulse from regulation, 10 uA load
.param iload=10u tpd=20n
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include settled.ic

* PD falls 1 ns before a CLK fall, with CLK high, so that the release's first edge comes at once
* (the shortest hold); then 2.5 us for the output to come back and be averaged
.param trelease={tpd < 0.2u ? 0.244u : 0.744u}
vpd pd_source 0 pwl(0 0 {trelease-tpd-0.2n} 0 {trelease-tpd} {vdd} {trelease-0.2n} {vdd} {trelease} 0)

.tran {tmax} {trelease+2.5u} 0 {tmax}
.save v(vout) v(ready) v(pd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pdpulse.txt v(vout) v(ready) v(pd)
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
