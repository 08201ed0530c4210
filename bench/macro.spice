* drivers and load around the macro; the deck supplies vdd, vdrive, pd_source and xdut
.include ../spice/medboost.spice

* time step, for every whole-macro deck (.tran {tmax} T 0 {tmax})
* A long first step into the strobe's onset after a quiet stretch can leave Newton's iteration
* diverged, and the kit's OSDI devices restart the shorter steps from that point, so the run stops
* with 'timestep too small' (at 0.5 ns, and at 0.47 ns after a breakpoint 0.9 ns before the onset)
* or the clock driver's edge latch settles on its other state (at 1 ns).
.param tmax=0.2n

* clock through a kit buffer on its own supply
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p 24.8n 50n)
xclkbuf clk clk_source vdrive 0 sg13g2_buf_4
xpdbuf pd pd_source vdrive 0 sg13g2_buf_4

* reference through its source impedance
vref vref_source 0 0.6
rref vref_source vref 10k

* load: 20 pF mim and the current sink
xload vout 0 cap_cmim w=115.47e-6 l=115.47e-6 m=1
iload vout 0 {iload}
xreadyload ready_b ready vdrive 0 sg13g2_inv_1
