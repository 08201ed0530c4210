`timescale 1ns / 1ps

module controller_bench;

  localparam realtime HALF_PERIOD = 25ns;
  localparam realtime PERIOD = 50ns;
  localparam real WINDOW_LOW = 2.15;
  localparam real WINDOW_HIGH = 2.65;
  localparam real AVERAGE_LOW = 2.25;
  localparam real AVERAGE_HIGH = 2.55;
  localparam real RIPPLE_MAX = 0.2;
  localparam real PARK_ERROR = 0.02;
  localparam realtime WAKEUP_MAX = 4us;
  localparam realtime OBSERVE = 7us;

  // the divider's top node needs about 150 ns at slow_cold to discharge after pd rises
  localparam realtime DISCHARGE_TIME = 150ns;
  localparam int RELEASE_EDGES = 6;

  real  vdd = 1.2;
  real  vref = 0.6;
  real  iload = 10e-6;
  real  vout;
  logic clk = 1'b0;
  logic pd = 1'bx;
  logic ready;

  medboost dut (
    .vdd   (vdd),
    .vout  (vout),
    .clk   (clk),
    .vref  (vref),
    .pd    (pd),
    .ready (ready),
    .iload (iload)
  );

  // controller nets inside the model
  wire ck = dut.ck;
  wire cmp = dut.cmp;
  wire en = dut.en;
  wire hold = dut.hold;

  logic    clock_running = 1'b1;
  logic    watching = 1'b0;
  logic    trip_seen = 1'b0;
  realtime trip_time = 0;
  realtime pd_rise_time = 0;
  int      checks = 0;
  int      failures = 0;
  int      ready_rises = 0;
  int      packets = 0;
  int      packets_at_entry = 0;
  int      edges = 0;
  int      release_edges = 0;
  int      packet_edges = 0;
  int      burst = 0;
  int      burst_max = 0;
  realtime last_outside = 0;
  real     peak = 0.0;
  real     trough = 0.0;
  real     sum = 0.0;
  int      samples = 0;
  int      pulse_widths [5] = '{50, 25, 10, 5, 2};

  always #(HALF_PERIOD) if (clock_running) clk = !clk;

  function automatic string level_name(logic level);
    if (level) return "high";
    return "low";
  endfunction

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 50) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // output samples
  always #1ns begin
    if (vout < WINDOW_LOW || vout > WINDOW_HIGH) last_outside = $realtime;
    peak = vout > peak ? vout : peak;
    trough = vout < trough ? vout : trough;
    sum += vout;
    samples++;
  end

  // The model advances the pump on a ck edge when en stood high before it, so en is sampled here in
  // the same region as the model reads it.
  always @(ck) begin
    edges++;
    if (en === 1'b1) begin
      packet_edges++;
      burst++;
      if (watching) check(hold === 1'b0, "no packet during the release count");
    end else begin
      burst_max = burst > burst_max ? burst : burst_max;
      burst = 0;
    end
  end

  always @(dut.transition) packets++;

  // first trip and ready
  always @(cmp)
    if (cmp === 1'b1 && hold === 1'b0 && !trip_seen) begin
      trip_seen = 1'b1;
      trip_time = $realtime;
    end

  always @(ready)
    if (watching) begin
      check(!$isunknown(ready), "READY is known");
      if (ready === 1'b1) begin
        ready_rises++;
        check(pd === 1'b0, "READY stays low in power-down");
        check(trip_seen, "READY rises only after the first trip since the release");
        check(!trip_seen || $realtime - trip_time <= PERIOD + 1ns, "READY within a clock of the first trip");
        check(vout >= WINDOW_LOW && vout <= WINDOW_HIGH,
              $sformatf("VOUT within 2.15 to 2.65 V at READY (%.3f V)", vout));
      end
    end

  // Power-down entry. When PD rises with CLK high it makes a ck edge of its own, on which the pump
  // may still take the en that PD is clearing, so packets are counted from the next step on.
  always @(posedge pd) begin
    pd_rise_time = $realtime;
    trip_seen = 1'b0;
    #0.5ns;
    if (watching) begin
      check(ready === 1'b0, "PD clears READY at once");
      check(hold === 1'b1 && en === 1'b0, "PD stops the pump and parks the output at once");
    end
    #4.5ns packets_at_entry = packets;
  end

  always @(negedge pd)
    if (watching && $realtime - pd_rise_time >= 5ns)
      check(packets == packets_at_entry, "no packet in power-down");

  // Release count. A ck edge that comes with the PD fall (CLK high) counts, since ck can only rise
  // once pd is already low; the count restarts at each PD rise.
  always @(posedge pd) release_edges = 0;

  always @(posedge ck)
    if (pd === 1'b0 && hold === 1'b1) release_edges++;

  always @(negedge hold)
    if (watching) begin
      check($realtime - pd_rise_time >= DISCHARGE_TIME,
            $sformatf("divider held discharged for 150 ns from PD (%0.1f ns)", $realtime - pd_rise_time));
      check(release_edges == RELEASE_EDGES,
            $sformatf("release at the sixth rising ck edge after PD falls (edge %0d)", release_edges));
    end

  // returns once the transition of the last edge has landed
  task automatic stop_clock(logic level);
    if (clk !== level) @(clk);
    clock_running = 1'b0;
    #5ns;
  endtask

  task automatic restart_clock();
    clock_running = 1'b1;
  endtask

  task automatic expect_parked(string name);
    check(vout > vdd - PARK_ERROR && vout < vdd + PARK_ERROR,
          $sformatf("%s: VOUT parked within 20 mV of VDD (%.4f V)", name, vout));
    check(ready === 1'b0 && hold === 1'b1, $sformatf("%s: READY low and output held", name));
  endtask

  // VOUT must enter and stay in the window within 4 us of start and READY must rise exactly as
  // often as expected (once after a release, never after a clock restart in regulation).
  task automatic expect_settled(string name, realtime start, int expected_rises);
    int rises;
    rises = ready_rises;
    last_outside = start;
    peak = vout;
    #(OBSERVE - ($realtime - start));
    $display("bench: %s, VOUT within 2.15 to 2.65 V from %.3f us on", name, (last_outside - start) / 1us);
    check(last_outside - start <= WAKEUP_MAX,
          $sformatf("%s: VOUT within 2.15 to 2.65 V from %.3f us on, limit 4 us", name,
                    (last_outside - start) / 1us));
    check(peak <= WINDOW_HIGH, $sformatf("%s: VOUT peak at most 2.65 V (%.3f V)", name, peak));
    check(ready === 1'b1, $sformatf("%s: READY asserted at the end", name));
    check(ready_rises - rises == expected_rises,
          $sformatf("%s: READY rose %0d times, expected %0d", name, ready_rises - rises, expected_rises));
  endtask

  task automatic release_and_wake(string name);
    realtime start;
    pd = 1'b0;
    start = $realtime;
    expect_settled(name, start, 1);
  endtask

  task automatic long_power_down(string name);
    pd = 1'b1;
    #1us;
    expect_parked(name);
  endtask

  // pulse skipping
  task automatic regulate(real load);
    string name;
    int packet_count, edge_count;
    name = $sformatf("regulation at %0.0f uA", load * 1e6);
    iload = load;
    #3us;

    peak = vout;
    trough = vout;
    burst = 0;
    burst_max = 0;
    packet_count = packet_edges;
    edge_count = edges;
    for (int block = 0; block < 5; block++) begin
      sum = 0.0;
      samples = 0;
      #1us;
      check(sum / samples >= AVERAGE_LOW && sum / samples <= AVERAGE_HIGH,
            $sformatf("%s: 1 us average within 2.25 to 2.55 V (%.3f V)", name, sum / samples));
    end
    packet_count = packet_edges - packet_count;
    edge_count = edges - edge_count;

    $display("bench: %s, %.3f to %.3f V, %0d packets on %0d edges, at most %0d packets per droop",
             name, trough, peak, packet_count, edge_count, burst_max);
    check(trough >= WINDOW_LOW && peak <= WINDOW_HIGH,
          $sformatf("%s: VOUT within 2.15 to 2.65 V (%.3f to %.3f V)", name, trough, peak));
    check(packet_count > 0 && packet_count < edge_count, $sformatf("%s: the pump skips pulses", name));
    if (load == 0.0) check(burst_max <= 1, $sformatf("%s: one packet per droop (%0d)", name, burst_max));
    if (load == 10e-6)
      check(peak - trough <= RIPPLE_MAX, $sformatf("%s: ripple at most 200 mV (%.0f mV)", name,
                                                   (peak - trough) * 1e3));
    check(ready === 1'b1, $sformatf("%s: READY stays asserted", name));
    iload = 10e-6;
  endtask

  task automatic pd_pulse(realtime width, logic clock_level);
    string name;
    realtime start;
    name = $sformatf("PD pulse of %0.0f ns from regulation, CLK %s", width, level_name(clock_level));
    if (clock_level) @(posedge clk);
    else @(negedge clk);
    #10ns pd = 1'b1;
    #(width) pd = 1'b0;
    start = $realtime;
    expect_settled(name, start, 1);
  endtask

  // The clock stops for 1 us. In regulation VOUT droops under the load and must come back, with
  // READY held high throughout.
  task automatic clock_stop_in_regulation(logic level);
    string name;
    int packet_count;
    name = $sformatf("CLK stopped %s in regulation", level_name(level));
    stop_clock(level);
    packet_count = packets;
    #1us;
    check(packets == packet_count, $sformatf("%s: no packet while stopped", name));
    check(ready === 1'b1, $sformatf("%s: READY stays asserted", name));
    restart_clock();
    expect_settled(name, $realtime, 0);
  endtask

  task automatic clock_stop_in_wakeup(logic level);
    string name;
    int packet_count;
    name = $sformatf("CLK stopped %s in wake-up", level_name(level));
    long_power_down(name);
    pd = 1'b0;
    #400ns;
    check(vout < WINDOW_LOW && ready === 1'b0, $sformatf("%s: stopped during the ramp (%.3f V)", name, vout));
    stop_clock(level);
    packet_count = packets;
    #1us;
    check(packets == packet_count, $sformatf("%s: no packet while stopped", name));
    check(ready === 1'b0, $sformatf("%s: READY stays low", name));
    restart_clock();
    expect_settled(name, $realtime, 1);
  endtask

  task automatic pd_with_clock_stopped(logic level);
    string name;
    name = $sformatf("PD with CLK stopped %s", level_name(level));
    stop_clock(level);
    #200ns pd = 1'b1;
    #1us;
    expect_parked(name);
    pd = 1'b0;
    #500ns;
    check(ready === 1'b0 && hold === 1'b1, $sformatf("%s: no release without the clock", name));
    restart_clock();
    expect_settled(name, $realtime, 1);
  endtask

  initial begin
    // power-up with PD high
    #1ns pd = 1'b1;
    #1ns watching = 1'b1;
    #1us;
    expect_parked("power-up");
    check(packets == 0, "power-up: no packet in power-down");

    release_and_wake("wake-up from power-up");

    regulate(0.0);
    regulate(10e-6);
    regulate(20e-6);

    long_power_down("PD in regulation");
    release_and_wake("wake-up after PD in regulation");

    // PD during the ramp and during the release count
    long_power_down("PD before wake-up");
    pd = 1'b0;
    #400ns;
    check(vout < WINDOW_LOW && ready === 1'b0, $sformatf("PD during wake-up: still ramping (%.3f V)", vout));
    pd = 1'b1;
    #300ns;
    release_and_wake("PD during wake-up");

    long_power_down("PD before the release count");
    pd = 1'b0;
    #100ns;
    check(hold === 1'b1, "PD during the release count: still counting");
    pd = 1'b1;
    #200ns;
    release_and_wake("PD during the release count");

    // one clock and shorter
    foreach (pulse_widths[index]) begin
      pd_pulse(pulse_widths[index] * 1ns, 1'b1);
      pd_pulse(pulse_widths[index] * 1ns, 1'b0);
    end

    clock_stop_in_regulation(1'b1);
    clock_stop_in_regulation(1'b0);
    clock_stop_in_wakeup(1'b1);
    clock_stop_in_wakeup(1'b0);
    pd_with_clock_stopped(1'b1);
    pd_with_clock_stopped(1'b0);

    $display("bench: %0d checks, %0d packets", checks, packets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
