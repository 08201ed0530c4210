module medboost_ctrl (
  input  logic ck,
  input  logic pd,
  input  logic cmp,
  output logic en,
  output logic ready,
  output logic hold
);

  // Release after six ck edges, not two: when pd falls while CLK is high the first edge comes at
  // once, and the divider's top node needs about 150 ns at slow_cold to discharge.
  localparam int RELEASE_EDGES = 6;

  logic [RELEASE_EDGES-1:0] release_sync;
  logic                     run;
  logic                     gated_ck;

  // gated off once ready: regulation needs no register, and pd clears ready
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_ck),
    .CLK  (ck),
    .GATE (!ready)
  );

  // pd release: a synchroniser and the discharge wait
  always_ff @(posedge gated_ck or posedge pd)
    if (pd) release_sync <= '0;
    else    release_sync <= {release_sync[RELEASE_EDGES-2:0], 1'b1};

  assign run = release_sync[RELEASE_EDGES-1];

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
