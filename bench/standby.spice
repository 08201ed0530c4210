medboost standby current with a 100 nA load, with a supply probe on each block
.param iload=100n
.include macro.spice
.include settled.ic

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vpd pd_source 0 0

* the macro's own wiring, with a probe in each block's supply
vclock vdd clock_supply 0
vpump vdd pump_supply 0
vcompare vdd compare_supply 0
vpark vdd park_supply 0
vcontrol vdd control_supply 0
vdivide vout divide_supply 0
xdut vdd 0 vout clk vref pd ready clock_supply pump_supply compare_supply park_supply control_supply divide_supply medboost_probed

.subckt medboost_probed VDD VSS VOUT CLK VREF PD READY clock_supply pump_supply compare_supply park_supply
+ control_supply divide_supply
xclock CLK PD en ck strobe p1 p2 clock_supply VSS clock_driver
xpump pump_supply VOUT p1 p2 VSS pump_core
xcompare tap VREF strobe cmp compare_supply VSS comparator
xdivide divide_supply on_b hold tap VSS divider
xpark hold VOUT park_supply on_b VSS park_switch
xcontrol ck PD cmp en READY hold control_supply VSS medboost_ctrl
xcref VREF VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends medboost_probed

.tran {tmax} 12u 0 {tmax}
.save v(vout) v(xdut.p1) i(vdd) i(vclock) i(vpump) i(vcompare) i(vpark) i(vcontrol) i(vdivide)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata standby.txt v(vout) v(xdut.p1) i(vdd) i(vclock) i(vpump) i(vcompare) i(vpark) i(vcontrol) i(vdivide)
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
