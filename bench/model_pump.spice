pump core, clock driver and comparator flat out on a slow VOUT ramp, for the model
* The ramp slows at vbend, so that the current into the held VOUT steps by the output's own capacitance
* times the change of slope.
.param vbend=1.8 vtop=2.55 tramp=40n tbend=340n tend=1090n ttap=400n tflip=1111n tidle=110n

* supplies
vvin vin 0 {vdd}
vdrv vdrv 0 {vdd}
vlogic vlogic 0 {vdd}
vcmp vcmp 0 {vdd}
vhold vout 0 pwl(0 {vdd} {tramp} {vdd} {tbend} {vbend} {tend} {vtop})

* clock, power-down and enable through kit cells
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
xclk clk clk_src vlogic 0 sg13g2_buf_4
vpd pd_src 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
xpd pd pd_src vlogic 0 sg13g2_buf_1
* en falls at the end of the ramp, leaving the clock driver and comparator idle
ven en_src 0 pwl(0 {vdd} {tend} {vdd} {tend+0.2n} 0)
xen en en_src vlogic 0 sg13g2_buf_1

xdrv clk pd en ck strobe p1 p2 vdrv 0 clock_driver
xpump vin vout p1 p2 0 pump_core

* ck drives the controller's clock gate alone
xgate gated ck vlogic vlogic 0 sg13g2_lgcp_1

* Comparator on the strobe. Once its bias has started (about 110 ns after pd falls) the tap crosses the
* reference slowly, and once en is low it sits 10 mV either side of it, flipped 1 ns after each CLK edge.
vref ref 0 0.6
rref ref inn 10k
vflip flip 0 pwl(0 -6m {ttap} -6m {tend} 6m {tflip} 6m {tflip+0.2n} -10m {tflip+25n} -10m {tflip+25.2n} 10m
+ {tflip+50n} 10m {tflip+50.2n} -10m {tflip+75n} -10m {tflip+75.2n} 10m)
vtap tapsrc flip 0.6
rtap tapsrc inp 10k
xcmp inp inn strobe cmp vcmp 0 comparator
xcmpload cmp_b cmp vlogic 0 sg13g2_inv_1

* as in the pump bench: the flying nodes float while both phases are low
.options rshunt=1e12

.ic v(p1)=0 v(p2)={vdd} v(xpump.a1)={vdd} v(xpump.b1)={vdd} v(xpump.v1)={vdd}
.ic v(xpump.a2)={vdd} v(xpump.b2)={vdd} v(xpump.v2)={vdd}
.ic v(xpump.a3)={vdd} v(xpump.b3)={vdd}
.ic v(xpump.w1)={vdd} v(xpump.w2)={vdd} v(xpump.w3)={vdd}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

.save v(clk) v(p1) v(p2) v(strobe) v(cmp) v(inp) v(inn) v(vout) i(vhold) i(vvin) i(vdrv) i(vcmp)
.tran 0.1n {tend+tidle} 0 0.5n
.end
