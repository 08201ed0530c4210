.subckt medboost VDD VSS VOUT CLK VREF PD READY
xclock CLK PD en ck strobe p1 p2 VDD VSS clock_driver
xpump VDD VOUT p1 p2 VSS pump_core
xcompare tap VREF strobe cmp VDD VSS comparator
xdivide VOUT on_b hold tap VSS divider
xpark hold VOUT VDD on_b VSS park_switch
xcontrol ck PD cmp en READY hold VDD VSS medboost_ctrl

* vref decoupling, 2 pF
xcref VREF VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends medboost
