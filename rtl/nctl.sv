// N controller: takes the division ratio from the N pins into the divider chain's p inputs.
// The pins pass a two-flop synchronizer clocked by fb, and p takes a new N at an fb edge only
// when the synchronized value is in band (27 to 29) and was the same on the previous edge.
// A value out of band raises n_err while p keeps the last valid N. rst_n asserts and releases
// asynchronously and loads N = 28 (p = 4'b1100).
module nctl (
    input  logic       fb,
    input  logic       rst_n,
    input  logic [4:0] n,
    output logic [3:0] p,
    output logic       n_err
);

  localparam logic [4:0] NReset = 5'd28;
  localparam logic [4:0] NLow = 5'd27;
  localparam logic [4:0] NHigh = 5'd29;

  // Every valid N has p[3] = 1, so only p[2:0] is stored. The previous synchronized N is kept as
  // a two-bit code (0 out of band, 1 to 3 for 27 to 29) to save three flops of clock power.
  logic [4:0] sync_first, sync_second;
  logic [1:0] previous, code;
  logic [2:0] p_low;
  logic in_band;

  assign in_band = (sync_second >= NLow) && (sync_second <= NHigh);
  assign code = in_band ? 2'(sync_second - NLow + 5'd1) : 2'd0;
  assign p = {1'b1, p_low};

  // Every register but sync_first resets to what its input holds just after reset, so a
  // release close to an fb edge cannot flip it.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= NReset;
      sync_second <= NReset;
      previous    <= 2'(NReset - NLow + 5'd1);
      p_low       <= NReset[2:0];
      n_err       <= 1'b0;
    end else begin
      sync_first  <= n;
      sync_second <= sync_first;
      previous    <= code;
      if (in_band && code == previous) p_low <= sync_second[2:0];
      n_err <= !in_band;
    end
  end

endmodule
