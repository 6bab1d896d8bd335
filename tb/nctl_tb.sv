// Self-checking testbench of nctl against a reference model of its rules.
`timescale 1ns / 1ps

module nctl_tb;

  localparam real Period = 31.25;
  localparam real PulseWidth = 4.5;  // fb is mo1, a few VCO periods wide
  localparam int Latency = 2;  // fb edges from sampling a pin value to acting on it
  localparam int Seed = 20261;

  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] n = 5'd28;
  logic [3:0] p;
  logic n_err;

  nctl dut (
      .fb(fb),
      .rst_n(rst_n),
      .n(n),
      .p(p),
      .n_err(n_err)
  );

  // ---- reference model ----
  // The model keeps the pin values sampled at every fb edge since reset. At an edge, the value
  // sampled Latency edges before is the one acted on: p takes it when it is in band and equal to
  // the sample before it, and n_err is high when it is out of band.
  int unsigned samples[$];
  logic [3:0] model_p;
  logic model_err;

  function automatic bit in_band(input logic [4:0] value);
    return value == 5'd27 || value == 5'd28 || value == 5'd29;
  endfunction

  task automatic model_reset();
    samples.delete();
    repeat (Latency + 1) samples.push_back(28);
    model_p = 4'b1100;
    model_err = 1'b0;
  endtask

  task automatic model_edge(input logic [4:0] pins);
    int unsigned acted, earlier;
    samples.push_back(pins);
    acted  = samples[samples.size()-1-Latency];
    earlier = samples[samples.size()-2-Latency];
    if (in_band(acted) && acted == earlier) model_p = 4'(acted - 16);
    model_err = !in_band(acted);
    if (samples.size() > 8) void'(samples.pop_front());
  endtask

  // ---- clock ----
  int edges = 0;
  bit clock_on = 1'b0;

  always begin
    #(Period - PulseWidth);
    if (clock_on) begin
      fb = 1'b1;
      #(PulseWidth);
      fb = 1'b0;
    end else begin
      #(PulseWidth);
    end
  end

  always @(posedge fb) begin
    edges++;
    if (rst_n) model_edge(n);
  end

  always @(negedge rst_n) model_reset();

  // ---- checks ----
  int failures = 0;
  int checks = 0;
  realtime last_edge = -1.0e9;
  realtime last_reset = -1.0e9;

  always @(posedge fb) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0.3f ns: %s (n = %0d, p = %b, n_err = %b, model p = %b, n_err = %b)",
               $realtime, what, n, p, n_err, model_p, model_err);
  endtask

  task automatic compare(input string where);
    checks++;
    if (p !== model_p) fail({where, ": p differs from the model"});
    if (n_err !== model_err) fail({where, ": n_err differs from the model"});
    if (!(p === 4'b1011 || p === 4'b1100 || p === 4'b1101)) fail({where, ": p out of band"});
  endtask

  // after every edge, and again late in the cycle
  always @(posedge fb) begin
    #1.0 compare("after an fb edge");
    #(Period - PulseWidth - 3.0) compare("late in the cycle");
  end

  // p and n_err move only just after an fb edge, or at reset
  always @(p or n_err) begin
    if ($realtime > 0.0 && $realtime - last_edge > 1.0 && $realtime - last_reset > 1.0 && rst_n)
      fail("an output moved away from an fb edge");
  end

  // ---- stimulus ----
  int unsigned random_state;

  function automatic int unsigned draw(input int unsigned span);
    random_state = random_state * 1103515245 + 12345;
    return (random_state >> 8) % span;
  endfunction

  // a random time inside the gap between edges, never within 1 ns of one
  task automatic wait_into_cycle();
    realtime offset;
    @(posedge fb);
    offset = 1.0 + real'(draw(2800)) / 100.0;
    #(offset);
  endtask

  task automatic hold_edges(input int count);
    repeat (count) @(posedge fb);
    #2.0;
  endtask

  function automatic logic [4:0] random_n();
    int unsigned choice = draw(4);
    return choice == 0 ? 5'(draw(32)) : 5'(27 + draw(3));
  endfunction

  task automatic apply_reset();
    wait_into_cycle();
    rst_n = 1'b0;
    #0.5;
    checks++;
    if (p !== 4'b1100 || n_err !== 1'b0) fail("reset did not load N = 28 at once");
    hold_edges(2);
    checks++;
    if (p !== 4'b1100 || n_err !== 1'b0) fail("outputs moved during reset");
    wait_into_cycle();
    rst_n = 1'b1;
  endtask

  logic [3:0] held;

  initial begin
    random_state = Seed;
    model_reset();

    // reset with fb stopped, then start the clock
    rst_n = 1'b0;
    #10;
    rst_n = 1'b1;
    #10;
    checks++;
    if (p !== 4'b1100 || n_err !== 1'b0) fail("reset with fb stopped");
    clock_on = 1'b1;
    hold_edges(4);

    // every N from 0 to 31, each from a settled N = 28
    for (int value = 0; value < 32; value++) begin
      wait_into_cycle();
      n = 5'd28;
      hold_edges(5);
      wait_into_cycle();
      n = 5'(value);
      held = p;
      hold_edges(Latency);
      checks++;
      if (p !== held) fail("p moved before the synchronizer's latency");
      hold_edges(4);
      checks++;
      if (in_band(5'(value)) && p !== 4'(value)) fail("in-band N not taken");
      if (!in_band(5'(value)) && p !== 4'b1100) fail("out-of-band N changed p");
      if (n_err !== !in_band(5'(value))) fail("n_err wrong for a held N");
    end

    // changes while running, held for one to six edges
    repeat (300) begin
      wait_into_cycle();
      n = random_n();
      repeat (draw(6)) @(posedge fb);
    end

    // glitches shorter than a period, across an edge or between edges
    repeat (300) begin
      logic [4:0] settled;
      realtime width;
      settled = 5'(27 + draw(3));
      wait_into_cycle();
      n = settled;
      hold_edges(4);
      wait_into_cycle();
      width = 0.2 + real'(draw(3000)) / 100.0;
      n = random_n();
      #(width);
      n = settled;
    end

    // one-edge glitch to another in-band N: p must hold
    wait_into_cycle();
    n = 5'd27;
    hold_edges(5);
    @(posedge fb);
    #(Period - 2.0);
    n = 5'd29;
    #3.0;
    n = 5'd27;
    hold_edges(5);
    checks++;
    if (p !== 4'b1011) fail("a one-edge glitch to N = 29 moved p");

    // reset while running, and changes across reset
    repeat (20) begin
      wait_into_cycle();
      n = random_n();
      hold_edges(draw(5));
      apply_reset();
      hold_edges(draw(5));
    end

    hold_edges(4);
    $display("checks = %0d", checks);
    $display("edges = %0d", edges);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog by edge count
  always @(posedge fb)
    if (edges > 20000) begin
      $display("watchdog: the stimulus did not finish in 20000 edges");
      $fatal(1);
    end

endmodule
