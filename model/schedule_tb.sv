`timescale 1ns / 1ps

module schedule_tb #(
  parameter real load_capacitance = 20e-12
);

  real    vdd = 1.2;
  real    vref = 0.6;
  real    iload = 0.0;
  real    stop_time = 1000.0;
  real    sample = 1.0;
  real    when, amps;
  real    vout;
  logic   clk = 1'b0;
  logic   pd = 1'b0;
  logic   ready;
  integer level;
  integer schedule, out, count;
  integer packets = 0;
  string  schedule_path = "schedule.txt";
  string  out_path = "schedule_out.txt";

  medboost #(.load_capacitance(load_capacitance)) dut (
    .vdd(vdd), .vout(vout), .clk(clk), .vref(vref), .pd(pd), .ready(ready), .iload(iload)
  );

  initial begin
    #20.1;
    forever begin
      clk = 1'b1;
      #25.0 clk = 1'b0;
      #25.0;
    end
  end

  always @(dut.transition) packets++;

  // each line of the schedule: time (ns), load current (A), pd (0 or 1)
  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("stop=%f", stop_time));
    void'($value$plusargs("sample=%f", sample));
    void'($value$plusargs("schedule=%s", schedule_path));
    void'($value$plusargs("out=%s", out_path));
    schedule = $fopen(schedule_path, "r");
    if (schedule == 0) $fatal(1, "can't read %s", schedule_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "can't write %s", out_path);
    $fdisplay(out, "time v(vout) v(ready) v(pd) iload supply packets");
    forever begin
      count = $fscanf(schedule, "%f %f %d\n", when, amps, level);
      if (count != 3) break;
      if (when < $realtime) $fatal(1, "%s: the schedule goes back in time at %f ns", schedule_path, when);
      #(when - $realtime);
      iload = amps;
      pd = level[0];
    end
    if (!$feof(schedule)) $fatal(1, "%s: a line is not 'time load pd'", schedule_path);
    $fclose(schedule);
  end

  always #(sample) $fdisplay(out, "%.6e %.6e %0d %0d %.4e %.6e %0d", $realtime * 1e-9, vout, ready === 1'b1, pd, iload,
                             dut.supply_charge, packets);

  initial begin
    #(stop_time);
    $fclose(out);
    $finish;
  end

endmodule
