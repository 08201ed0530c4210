medboost wake-up from power-down, 10 uA load
.param iload=10u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include parked.ic

* released at 0.5 us; 4.5 us after it covers READY at slow_cold (1.7 us) plus the 1 us wait and 1 us
* average of vout_ready_v, with margin, and the wake-up row's whole 4 us
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)

.tran {tmax} 5u 0 {tmax}
.save v(vout) v(ready) v(xdut.p1)
.save v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xpump.a3) v(xdut.xpump.b3) v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.w1) v(xdut.xpump.w2) v(xdut.xpump.w3)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(vout) v(ready) v(xdut.p1) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xpump.a3) v(xdut.xpump.b3) v(xdut.xpump.v1) v(xdut.xpump.v2) v(xdut.xpump.w1) v(xdut.xpump.w2) v(xdut.xpump.w3)
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
