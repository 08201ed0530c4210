* drivers and load around the macro; the deck supplies vdd, vdrive, pd_source and xdut
.include ../spice/medboost.spice

* time step, for every whole-macro deck (.tran {tmax} T 0 {tmax})
* A long first step into the strobe's onset after a quiet stretch can leave Newton's iteration
* diverged, and the kit's OSDI devices restart the shorter steps from that point, so the run stops
* with 'timestep too small'. Breakpoints 8 to 14 ns after each CLK edge span the strobe's onset at
* every corner (9.7 to 12.4 ns after ck), and ngspice cuts the step after each breakpoint to a tenth
* of the gap to the next, so the onset is entered in short steps while power-down and the quiet
* stretches run at the larger cap.
.param tmax=1n
vstrobe_marks strobe_marks 0 pulse(0 1 28n 2n 2n 2n 25n)
rstrobe_marks strobe_marks 0 1meg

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
