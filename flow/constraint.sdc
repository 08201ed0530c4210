current_design medboost_ctrl

set clk_period 50.0
set half_period [expr {$clk_period / 2}]

# CLK at 20 MHz, through the clock driver's ck inverter
create_clock -name ck -period $clk_period [get_ports ck]
set_input_transition 0.2 [get_ports ck]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {pd cmp}]
set_load 0.02 [all_outputs]

# The strobe comes 9.7 to 12.4 ns after each CLK edge and the latch decides 2.6 to 5.3 ns later (clock
# and comparator benches on the schematics, three corners). cmp is therefore taken as valid from 10 to
# 18 ns after both edges, and the clock driver's latches take en at the next edge.
set_input_delay -clock ck -max 18.0 [get_ports cmp]
set_input_delay -clock ck -min 10.0 [get_ports cmp]
set_input_delay -clock ck -clock_fall -max 18.0 -add_delay [get_ports cmp]
set_input_delay -clock ck -clock_fall -min 10.0 -add_delay [get_ports cmp]

# capture latches: 2 ns of setup with margin, and en held 0.2 ns past the edge
set_output_delay -clock ck -max 2.0 [get_ports en]
set_output_delay -clock ck -min -0.2 [get_ports en]
set_output_delay -clock ck -clock_fall -max 2.0 -add_delay [get_ports en]
set_output_delay -clock ck -clock_fall -min -0.2 -add_delay [get_ports en]

# ready and hold drive static switches and the READY pin, and need only settle within half a period
set_output_delay -clock ck -max $half_period [get_ports {ready hold}]
set_output_delay -clock ck -min 0.0 [get_ports {ready hold}]

# pd is asynchronous and only the release count samples its release. Its paths get a plain bound in place
# of recovery and removal checks.
set_input_delay -clock ck 0.0 [get_ports pd]
set_max_delay $half_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
