medboost settled regulation at tt and 10 uA, for the initial state of the short benches
.param iload=10u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include parked.ic
vpd pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)

* only the last few steps are kept, so that every node can be saved
.tran {tmax} 5u 4.99u {tmax}
.save all

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt all
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
