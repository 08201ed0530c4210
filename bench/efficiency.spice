medboost efficiency at full load from a settled state
.param iload=20u
.include macro.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut vdd 0 vout clk vref pd ready medboost
.include settled.ic

vpd pd_source 0 0

.tran {tmax} 3u 0 {tmax}
.save v(vout) v(xdut.p1) i(vdd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata efficiency.txt v(vout) v(xdut.p1) i(vdd)
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
