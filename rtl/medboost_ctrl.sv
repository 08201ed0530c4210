module medboost_ctrl (
  input  logic ck,
  input  logic pd,
  input  logic cmp,
  output logic en,
  output logic ready,
  output logic hold
);

  // Release after six ck edges, not two: when pd falls while CLK is high the first edge comes at
  // once, and the divider's top node needs about 150 ns at slow_cold to discharge. The edges are
  // counted in a three-bit Gray code rather than a six-flop shift register: four flip-flops of
  // kit cells instead of seven take 70 of the macro's transistors out of every whole-macro run,
  // and each count changes one bit, so the decoded run can't glitch between two counts.
  (* fsm_encoding = "none" *) logic [2:0] edges;
  logic                             run;
  logic                             gated_ck;

  // gated off once ready: regulation needs no register, and pd clears ready
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_ck),
    .CLK  (ck),
    .GATE (!ready)
  );

  // pd release: the first count is the synchroniser (only its bit changes at that edge), and the
  // count then stops at the sixth edge
  always_ff @(posedge gated_ck or posedge pd)
    if (pd) edges <= 3'b000;
    else
      unique case (edges)
        3'b000:  edges <= 3'b001;
        3'b001:  edges <= 3'b011;
        3'b011:  edges <= 3'b010;
        3'b010:  edges <= 3'b110;
        3'b110:  edges <= 3'b111;
        default: edges <= 3'b101;  // 101 holds; 100 is never reached
      endcase

  assign run = edges == 3'b101;

  // The divider stays discharged and the output parked until the release, so that a pd pulse
  // shorter than the divider's discharge still leaves both divider capacitors empty.
  assign hold = !run;

  // first trip after release
  always_ff @(posedge gated_ck or posedge pd)
    if (pd)              ready <= 1'b0;
    else if (run && cmp) ready <= 1'b1;

  // cmp is the comparator's latched decision, high when vout is above its threshold
  assign en = run && !cmp;

endmodule
