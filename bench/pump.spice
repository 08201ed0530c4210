pump core with its clock driver, flat out, VOUT held
.include ../build/spice/pump_core.spice
.include ../build/fixture/clock_driver.spice
.include ../build/fixture/comparator.spice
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
ven en_src 0 pwl(0 {vdd} 1195n {vdd} 1195.2n 0)
xen en en_src vlogic 0 sg13g2_buf_1

xdrv clk pd en ck strobe p1 p2 vdrv 0 clock_driver
xpump vin vout p1 p2 0 pump_core

* ck drives the controller's clock gate alone, open before READY
xgate gclk ck vlogic vlogic 0 sg13g2_lgcp_1

* comparator on the strobe, inputs apart by 10 mV so that every decision is clean
vcmp vcmp 0 {vdd}
vref ref 0 0.6
vtap tap 0 0.61
rref ref inn 10k
rtap tap inp 10k
xcmp inp inn strobe cmp vcmp 0 comparator
xcmpload cmp_b cmp vlogic 0 sg13g2_inv_1

* While both phases are low the flying nodes float, and at fast_hot the solver loses them
* (timestep too small) unless every node has a 1 TOhm shunt, which draws a few pA.
.options rshunt=1e12

* The operating point fails with the flying nodes free, so it is solved with the pump nodes held here.
.ic v(p1)=0 v(p2)={vdd} v(xpump.a1)={vdd} v(xpump.b1)={vdd} v(xpump.v1)={vdd+(vhold-vdd)/3}
.ic v(xpump.a2)={vdd+(vhold-vdd)/3} v(xpump.b2)={vdd+(vhold-vdd)/3} v(xpump.v2)={vdd+2*(vhold-vdd)/3}
.ic v(xpump.a3)={vdd+2*(vhold-vdd)/3} v(xpump.b3)={vdd+2*(vhold-vdd)/3}
.ic v(xpump.w1)={vdd} v(xpump.w2)={vdd+(vhold-vdd)/3} v(xpump.w3)={vdd+2*(vhold-vdd)/3}

.save v(p1) v(p2) v(ck) v(strobe) v(xpump.a1) v(xpump.b1) v(xpump.a2) v(xpump.b2) v(xpump.a3) v(xpump.b3)
.save v(xpump.v1) v(xpump.v2) v(xpump.w1) v(xpump.w2) v(xpump.w3) i(vhold) i(vvin) i(vdrv)
.tran 0.1n 1500n 0 0.5n

* output and supply current over 12 whole cycles, flat out
.meas tran iout_avg avg i(vhold) from=600n to=1200n
.meas tran ivin_avg avg i(vvin) from=600n to=1200n
.meas tran idrv_avg avg i(vdrv) from=600n to=1200n
.meas tran iout_ua param='iout_avg*1e6'
.meas tran idd_ua param='-(ivin_avg+idrv_avg)*1e6'

* clock driver alone, en low, phases idle
.meas tran idle_avg avg i(vdrv) from=1300n to=1500n
.meas tran iddq_ua param='-idle_avg*1e6'

* n-wells, on the stage outputs
.meas tran fa1 max par('v(xpump.a1)-v(xpump.v1)') from=600n to=1200n
.meas tran fb1 max par('v(xpump.b1)-v(xpump.v1)') from=600n to=1200n
.meas tran fa2 max par('v(xpump.a2)-v(xpump.v2)') from=600n to=1200n
.meas tran fb2 max par('v(xpump.b2)-v(xpump.v2)') from=600n to=1200n
.meas tran fa3 max par('v(xpump.a3)-v(vout)') from=600n to=1200n
.meas tran fb3 max par('v(xpump.b3)-v(vout)') from=600n to=1200n

* isolated p-wells w1 to w3: switch drains, switch sources and the isolation
.meas tran ga1 max par('v(xpump.w1)-v(xpump.a1)') from=600n to=1200n
.meas tran gb1 max par('v(xpump.w1)-v(xpump.b1)') from=600n to=1200n
.meas tran gs1 max par('v(xpump.w1)-v(vin)') from=600n to=1200n
.meas tran gi1 max par('v(xpump.w1)-v(xpump.v1)') from=600n to=1200n
.meas tran ga2 max par('v(xpump.w2)-v(xpump.a2)') from=600n to=1200n
.meas tran gb2 max par('v(xpump.w2)-v(xpump.b2)') from=600n to=1200n
.meas tran gs2 max par('v(xpump.w2)-v(xpump.v1)') from=600n to=1200n
.meas tran gi2 max par('v(xpump.w2)-v(xpump.v2)') from=600n to=1200n
.meas tran ga3 max par('v(xpump.w3)-v(xpump.a3)') from=600n to=1200n
.meas tran gb3 max par('v(xpump.w3)-v(xpump.b3)') from=600n to=1200n
.meas tran gs3 max par('v(xpump.w3)-v(xpump.v2)') from=600n to=1200n
.meas tran gi3 max par('v(xpump.w3)-v(vout)') from=600n to=1200n
.meas tran nwell_mv param='1000*max(max(max(fa1,fb1),max(fa2,fb2)),max(fa3,fb3))'
.meas tran pw1 param='max(max(ga1,gb1),max(gs1,gi1))'
.meas tran pw2 param='max(max(ga2,gb2),max(gs2,gi2))'
.meas tran pw3 param='max(max(ga3,gb3),max(gs3,gi3))'
.meas tran pwell_mv param='1000*max(max(pw1,pw2),pw3)'
.meas tran vfwd_mv param='max(nwell_mv,pwell_mv)'

* stage-1 flying node against its phase while it floats early in a falling p1 edge; the peak-to-peak
* of the node also holds the packet, and on the slow rising edge the pmos already conducts
.meas tran a1_high find v(xpump.a1) when v(p1)='0.9*vdd' fall=1 td=1000n
.meas tran a1_low find v(xpump.a1) when v(p1)='0.6*vdd' fall=1 td=1000n
.meas tran swing_ratio param='(a1_high-a1_low)/(0.3*vdd)'

* non-overlap gap, both phases under 10% of vdd, at the two edges of one clock cycle
.meas tran gap12a trig v(p1) val='0.1*vdd' fall=1 td=1005n targ v(p2) val='0.1*vdd' rise=1 td=1005n
.meas tran gap21a trig v(p2) val='0.1*vdd' fall=1 td=1005n targ v(p1) val='0.1*vdd' rise=1 td=1005n
.meas tran gap12b trig v(p1) val='0.1*vdd' fall=1 td=1030n targ v(p2) val='0.1*vdd' rise=1 td=1030n
.meas tran gap21b trig v(p2) val='0.1*vdd' fall=1 td=1030n targ v(p1) val='0.1*vdd' rise=1 td=1030n
.meas tran strobe_rise trig v(ck) val='vdd/2' rise=1 td=1005n targ v(strobe) val='vdd/2' rise=1 td=1005n
.meas tran strobe_fall trig v(ck) val='vdd/2' fall=1 td=1030n targ v(strobe) val='vdd/2' rise=1 td=1030n
.meas tran gap_min_ns param='1e9*min(max(gap12a,gap21a),max(gap12b,gap21b))'
.meas tran gap_max_ns param='1e9*max(max(gap12a,gap21a),max(gap12b,gap21b))'
.meas tran strobe_min_ns param='1e9*min(strobe_rise,strobe_fall)'
.meas tran strobe_max_ns param='1e9*max(strobe_rise,strobe_fall)'

* current into VOUT left when the strobe rises, against the peak of that packet
.meas tran packet_peak max i(vhold) from=1005n to=1030n
.meas tran packet_tail find i(vhold) when v(strobe)='vdd/2' rise=1 td=1005n
.meas tran settle_pct param='100*packet_tail/packet_peak'

* The analysis runs from the control section so that its CPU time can be printed after it. quit
* keeps ngspice from running it a second time, as batch mode does for a deck with .meas lines,
* and exits non-zero after a failed run as batch mode would.
* Each par() of a measure is a node, pa_00 upward in the order of the deck, which only a batch run
* saves unasked. They are named here because save all slowed the offset runs by 7%.
.control
save v(pa_00) v(pa_01) v(pa_02) v(pa_03) v(pa_04) v(pa_05) v(pa_06) v(pa_07) v(pa_08)
save v(pa_09) v(pa_10) v(pa_11) v(pa_12) v(pa_13) v(pa_14) v(pa_15) v(pa_16) v(pa_17)
run
shell python3 $ROOT/scripts/ngspice_cpu.py
quit $sim_status
.endc
.end
