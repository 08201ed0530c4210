medboost power-down current after a supply ramp with pd high
.param iload=0
.include macro.spice

* supply and pd ramp together from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vdrive vdrive 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd})
xdut vdd 0 vout clk vref pd ready medboost
.include ../build/cosim/medboost_ctrl_registers_parked.spice

.tran {tmax} 3u 0 {tmax}
.save v(vout) v(vdd) i(vdd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt v(vout) v(vdd) i(vdd)
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
