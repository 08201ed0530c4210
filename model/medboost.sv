`timescale 1ns / 1ps

module medboost #(
  parameter real load_capacitance = 20e-12,
  parameter real time_step = 1e-9
) (
  input  real  vdd,
  output real  vout,
  input  logic clk,
  input  real  vref,
  input  logic pd,
  output logic ready,
  input  real  iload
);

  `include "medboost_params.svh"

  logic    ck;
  logic    cmp = 1'b0;
  logic    en;
  logic    hold;
  logic    parked;
  logic    transition = 1'b0;
  logic    strobe = 1'b0;
  logic    decision;
  real     tap = 0.0;
  real     sensed = 0.0;
  real     packet = 0.0;
  real     supply_charge = 0.0;
  realtime last = 0.0;

  initial vout = 0.0;

  // clock driver input gate
  assign ck = clk && !pd;

  // an unknown hold (no pd edge yet) leaves the output parked
  assign parked = hold !== 1'b0;

  medboost_ctrl control (
    .ck    (ck),
    .pd    (pd),
    .cmp   (cmp),
    .en    (en),
    .ready (ready),
    .hold  (hold)
  );

  // pump current flat out at a held vout (output, or drawn from vdd), interpolated in the table
  function automatic real pump_current(input real volts, input bit from_supply);
    int k;
    real lower, upper;
    k = 0;
    while (k < pump_points - 2 && volts > pump_volts[k + 1]) k++;
    lower = from_supply ? pump_supply_amps[k] : pump_amps[k];
    upper = from_supply ? pump_supply_amps[k + 1] : pump_amps[k + 1];
    return lower + (upper - lower) * (volts - pump_volts[k]) / (pump_volts[k + 1] - pump_volts[k]);
  endfunction

  function automatic real capacitance();
    return load_capacitance + output_capacitance + (parked ? 0.0 : divider_capacitance);
  endfunction

  // continuous part: packet arrival, load, divider, park switch
  task automatic advance();
    real seconds, arrived, start, target, decay;
    seconds = ($realtime - last) * 1e-9;
    last = $realtime;
    if (seconds <= 0.0) return;
    start = sensed;

    arrived = packet * (1.0 - $exp(-seconds / packet_time_constant));
    packet -= arrived;
    vout += arrived / capacitance();

    if (parked) begin
      target = vdd - iload * park_resistance;
      decay = $exp(-seconds / (park_resistance * capacitance()));
      supply_charge += (1.0 - decay) * (target - vout) * capacitance();
      vout = target + (vout - target) * decay;
      sensed = vout;
      tap = 0.0;
    end else begin
      vout -= (iload + vout / divider_resistance) * seconds / capacitance();
      sensed = vout + (sensed - vout) * $exp(-seconds / divider_lag);
      tap += divider_coupling * (sensed - start);
      tap = divider_ratio * sensed + (tap - divider_ratio * sensed) * $exp(-seconds / divider_time_constant);
    end

    if (!pd) supply_charge += running_supply_current * seconds;
  endtask

  always #(time_step * 1e9) advance();

  // Each ck edge acts on en as it stood before the edge, since the controller's registers
  // update only in the nonblocking region of the same time step.
  always @(ck) begin
    advance();
    if (!pd && en === 1'b1) transition <= #(phase_delay * 1e9) !transition;
    if (!pd) strobe <= #(strobe_delay * 1e9) !strobe;
  end

  // one packet per phase transition
  always @(transition) begin
    advance();
    packet += $max(0.0, pump_current(vout, 1'b0)) / (2.0 * clock_frequency);
    supply_charge += pump_current(vout, 1'b1) / (2.0 * clock_frequency);
  end

  // decision at the strobe, latched until the next one
  always @(strobe) begin
    advance();
    decision = tap > vref + comparator_offset;
    cmp <= #(comparator_delay * 1e9) decision;
  end

  // Release connects the discharged divider to vout, so its capacitors set the tap at once. Their
  // charge comes through the park switch, which opens as the divider's top switch closes.
  always @(negedge parked) begin
    advance();
    sensed = vout;
    tap = divider_coupling * vout;
  end

endmodule
