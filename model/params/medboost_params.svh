// first estimates from the plan's budgets and the pump bench's figures at tt, until the model bench
// (python3 -m model) writes this file from its own characterisation
localparam real clock_frequency = 20e6;
localparam int pump_points = 3;
real pump_volts [0:pump_points-1] = '{1.2, 2.4, 3.6};
real pump_amps [0:pump_points-1] = '{150e-6, 57.7e-6, 0.0};
real pump_supply_amps [0:pump_points-1] = '{600e-6, 300e-6, 200e-6};
localparam real packet_time_constant = 3e-9;
localparam real phase_delay = 2e-9;
localparam real strobe_delay = 9.7e-9;
localparam real comparator_delay = 2.6e-9;
localparam real comparator_offset = 0.0;
localparam real divider_ratio = 0.25;
localparam real divider_coupling = 0.25;
localparam real divider_time_constant = 6e-6;
localparam real divider_resistance = 9.5e6;
localparam real divider_capacitance = 0.75e-12;
localparam real output_capacitance = 0.1e-12;
localparam real park_resistance = 500.0;
localparam real running_supply_current = 7e-6;
