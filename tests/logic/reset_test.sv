`timescale 1ns / 1ps

module reset_test;

  localparam realtime HALF_PERIOD = 25ns;

  typedef enum int {RUNNING, STOPPED_LOW, STOPPED_HIGH} clock_mode_t;

  logic ck;
  logic pd;
  logic cmp;
  wire  en;
  wire  ready;
  wire  hold;

  logic        clock_running;
  logic        watching;
  logic [2:0]  unknown_seen;
  int          unknown_outputs;
  int          cases;
  int          missed_states;
  clock_mode_t power_up_mode;

  medboost_ctrl controller (
    .ck    (ck),
    .pd    (pd),
    .cmp   (cmp),
    .en    (en),
    .ready (ready),
    .hold  (hold)
  );

  always #(HALF_PERIOD) if (clock_running) ck = !ck;

  // watch from the first pd after power-up, down to zero-time glitches
  always @(en, ready, hold, watching)
    if (watching) unknown_seen |= {$isunknown(hold), $isunknown(ready), $isunknown(en)};

  function automatic string mode_name(clock_mode_t mode);
    case (mode)
      RUNNING:      return "running";
      STOPPED_LOW:  return "stopped low";
      default:      return "stopped high";
    endcase
  endfunction

  task automatic stop_clock(logic level);
    if (ck !== level) @(ck);
    clock_running = 1'b0;
  endtask

  task automatic set_clock(clock_mode_t mode);
    case (mode)
      RUNNING:      clock_running = 1'b1;
      STOPPED_LOW:  stop_clock(1'b0);
      STOPPED_HIGH: stop_clock(1'b1);
    endcase
  endtask

  task automatic close_case(string name);
    int count;
    count = $countones(unknown_seen);
    cases++;
    if (count != 0) begin
      $display("unknown output (%b for hold ready en) in case: %s", unknown_seen, name);
      unknown_outputs += count;
    end
    unknown_seen = '0;
  endtask

  // after a release the clock runs, the pump starts and the comparator trips
  task automatic run_after_release(clock_mode_t mode);
    if (mode != RUNNING) begin
      #100ns;
      clock_running = 1'b1;
    end
    cmp = 1'b0;
    repeat (8) @(posedge ck);
    #7ns cmp = 1'b1;
    repeat (3) @(posedge ck);
    #7ns cmp = 1'b0;
    repeat (2) @(posedge ck);
    #7ns cmp = 1'b1;
    repeat (2) @(posedge ck);
  endtask

  // state: edges counted after release (0 to 5), 6 for run, 7 for ready
  task automatic reach_state(int state);
    clock_running = 1'b1;
    pd = 1'b1;
    #120ns pd = 1'b0;
    cmp = 1'b0;
    @(negedge ck);
    if (state > 0) repeat (state < 6 ? state : 6) @(posedge ck);
    if (state == 7) begin
      #7ns cmp = 1'b1;
      repeat (2) @(posedge ck);
    end
    #9ns;

    if (hold !== (state < 6) || ready !== (state == 7)) begin
      $display("state not reached: %s (hold %b, ready %b)", state_name(state), hold, ready);
      missed_states++;
    end
  endtask

  function automatic string state_name(int state);
    if (state < 6) return $sformatf("release count at %0d edges", state);
    if (state == 6) return "run";
    return "ready";
  endfunction

  task automatic pd_from_state(int state, logic cmp_level, clock_mode_t mode, int width_ns);
    string name;
    name = $sformatf("pd for %0d ns in %s, cmp %b, clock %s", width_ns, state_name(state), cmp_level,
                     mode_name(mode));
    reach_state(state);
    cmp = cmp_level;
    set_clock(mode);
    #3ns pd = 1'b1;
    #(width_ns * 1ns) pd = 1'b0;
    #50ns;
    run_after_release(mode);
    close_case(name);
  endtask

  initial begin
    if (!$value$plusargs("power_up=%d", power_up_mode)) power_up_mode = RUNNING;
    unknown_outputs = 0;
    cases = 0;
    missed_states = 0;
    unknown_seen = '0;
    watching = 1'b0;

    // supplies ramping: every input unknown
    ck = 1'bx;
    pd = 1'bx;
    cmp = 1'bx;
    clock_running = 1'b0;
    #5ns;

    ck = (power_up_mode == STOPPED_HIGH);
    cmp = 1'b0;
    pd = 1'b1;
    clock_running = (power_up_mode == RUNNING);

    // the reset takes zero time but several delta cycles to reach the outputs
    #1ps watching = 1'b1;
    #300ns pd = 1'b0;
    #100ns;
    run_after_release(power_up_mode);
    close_case($sformatf("power-up with pd high, clock %s", mode_name(power_up_mode)));

    for (int mode = RUNNING; mode <= STOPPED_HIGH; mode++)
      for (int state = 0; state <= 7; state++)
        for (int cmp_level = 0; cmp_level <= 1; cmp_level++) begin
          pd_from_state(state, cmp_level[0], clock_mode_t'(mode), 2);
          pd_from_state(state, cmp_level[0], clock_mode_t'(mode), 200);
        end

    $display("reset test: %0d cases, %0d states not reached, power-up clock %s", cases, missed_states,
             mode_name(power_up_mode));
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
