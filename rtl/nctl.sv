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

  logic [4:0] sync_first, sync_second, previous;
  logic in_band, stable;

  assign in_band = (sync_second >= NLow) && (sync_second <= NHigh);
  assign stable  = (sync_second == previous);

  // Every register but sync_first resets to what its input holds just after reset, so a
  // release close to an fb edge cannot flip it.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= NReset;
      sync_second <= NReset;
      previous    <= NReset;
      p           <= NReset[3:0];
      n_err       <= 1'b0;
    end else begin
      sync_first  <= n;
      sync_second <= sync_first;
      previous    <= sync_second;
      if (in_band && stable) p <= sync_second[3:0];
      n_err <= !in_band;
    end
  end

endmodule
