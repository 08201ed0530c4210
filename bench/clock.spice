clock driver on the pump core: phase timing, strobe delay, enable capture and idle current
.include ../build/spice/pump_core.spice
.include ../build/spice/clock_driver.spice
.include ../build/spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vhold=2.4

* supplies
vvin vin 0 {vdd}
vdrv vdrv 0 {vdd}
vlogic vlogic 0 {vdd}
vhold vout 0 {vhold}

* clock, power-down and enable through kit cells
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
xclk clk clk_src vlogic 0 sg13g2_buf_4
vpd pd_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
xpd pd pd_src vlogic 0 sg13g2_buf_1
* en falls 20 ns after the edge at 260 ns, as a late decision would, and rises again only 2 ns after
* the edge at 360 ns, so the edges at 285 and 360 ns must leave the phases alone
ven en_src 0 pwl(0 {vdd} 280n {vdd} 280.2n 0 362n 0 362.2n {vdd} 430n {vdd} 430.2n 0)
xen en en_src vlogic 0 sg13g2_buf_1

xdrv clk pd en ck strobe p1 p2 vdrv 0 clock_driver
xpump vin vout p1 p2 0 pump_core

* controller clock gate, gated off as in standby
xgate gated_ck ck 0 vlogic 0 sg13g2_lgcp_1

* comparator on the strobe, inputs 10 mV apart
vcmp vcmp 0 {vdd}
vref ref 0 0.6
vtap tap 0 0.61
rref ref inn 10k
rtap tap inp 10k
xcmp inp inn strobe cmp vcmp 0 comparator
xcmpload cmp_b cmp vlogic 0 sg13g2_inv_1

.options rshunt=1e12
.ic v(p1)=0 v(p2)={vdd} v(xpump.a1)={vdd} v(xpump.b1)={vdd} v(xpump.v1)={vdd+(vhold-vdd)/3}
.ic v(xpump.a2)={vdd+(vhold-vdd)/3} v(xpump.b2)={vdd+(vhold-vdd)/3} v(xpump.v2)={vdd+2*(vhold-vdd)/3}
.ic v(xpump.a3)={vdd+2*(vhold-vdd)/3} v(xpump.b3)={vdd+2*(vhold-vdd)/3}

.save v(p1) v(p2) v(ck) v(strobe) i(vhold) i(vdrv)
.tran 0.2n 660n 0 0.5n

* flat out over three whole cycles
.meas tran iout_avg avg i(vhold) from=110n to=260n
.meas tran iout_ua param='iout_avg*1e6'

* idle, en low, two whole cycles once the pump's own tail has mostly gone
.meas tran idle_avg avg i(vdrv) from=560n to=660n
.meas tran iddq_ua param='-idle_avg*1e6'

* non-overlap gap, both phases under 10% of vdd, at a rising and a falling clock edge
.meas tran gap12a trig v(p1) val='0.1*vdd' fall=1 td=205n targ v(p2) val='0.1*vdd' rise=1 td=205n
.meas tran gap21a trig v(p2) val='0.1*vdd' fall=1 td=205n targ v(p1) val='0.1*vdd' rise=1 td=205n
.meas tran gap12b trig v(p1) val='0.1*vdd' fall=1 td=230n targ v(p2) val='0.1*vdd' rise=1 td=230n
.meas tran gap21b trig v(p2) val='0.1*vdd' fall=1 td=230n targ v(p1) val='0.1*vdd' rise=1 td=230n
.meas tran gap_min_ns param='1e9*min(max(gap12a,gap21a),max(gap12b,gap21b))'
.meas tran gap_max_ns param='1e9*max(max(gap12a,gap21a),max(gap12b,gap21b))'

* strobe delay from ck at both edges, flat out and idle
.meas tran strobe_rise trig v(ck) val='vdd/2' rise=1 td=205n targ v(strobe) val='vdd/2' rise=1 td=205n
.meas tran strobe_fall trig v(ck) val='vdd/2' fall=1 td=230n targ v(strobe) val='vdd/2' rise=1 td=230n
.meas tran strobe_idle trig v(ck) val='vdd/2' rise=1 td=505n targ v(strobe) val='vdd/2' rise=1 td=505n
.meas tran strobe_min_ns param='1e9*min(min(strobe_rise,strobe_fall),strobe_idle)'
.meas tran strobe_max_ns param='1e9*max(max(strobe_rise,strobe_fall),strobe_idle)'

* current into VOUT left when the strobe rises, against the peak of that packet
.meas tran packet_peak max i(vhold) from=205n to=230n
.meas tran packet_tail find i(vhold) when v(strobe)='vdd/2' rise=1 td=205n
.meas tran settle_pct param='100*packet_tail/packet_peak'

* enable capture: phase edges after the late fall of en and the early rise, and the first edge that follows
.meas tran late_swing pp v(p1) from=280n to=355n
.meas tran early_swing pp v(p1) from=340n to=383n
.meas tran resume_swing pp v(p1) from=384n to=400n
.meas tran held_mv param='1e3*max(late_swing,early_swing)'
.meas tran resumed_v param='resume_swing'

* The analysis runs from the control section so that its CPU time can be printed after it. quit
* keeps ngspice from running it a second time, as batch mode does for a deck with .meas lines,
* and exits non-zero after a failed run as batch mode would.
.control
run
shell python3 $ROOT/scripts/ngspice_cpu.py
quit $sim_status
.endc
.end
