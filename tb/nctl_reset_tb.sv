// Reset test of nctl: no output bit may be x or z once rst_n has been asserted.
`timescale 1ns / 1ps

module nctl_reset_tb;

  localparam real Period = 31.25;
  localparam real PulseWidth = 4.5;

  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] n = 5'd28;
  logic [3:0] p;
  logic n_err;
  int unknown_outputs = 0;
  int checks = 0;

  nctl dut (
      .fb(fb),
      .rst_n(rst_n),
      .n(n),
      .p(p),
      .n_err(n_err)
  );

  task automatic check_known(input string where);
    logic [4:0] outputs;
    outputs = {p, n_err};
    checks++;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_outputs++;
        $display("unknown output bit %0d (p, n_err = %b) %s", i, outputs, where);
      end
  endtask

  task automatic pulse_fb();
    #(Period - PulseWidth) fb = 1'b1;
    #(PulseWidth) fb = 1'b0;
  endtask

  initial begin
    // power-up: registers unknown, fb stopped
    #5;
    if ({p, n_err} !== 5'bxxxxx) $display("note: outputs known before reset (%b)", {p, n_err});

    // reset with fb stopped
    rst_n = 1'b0;
    #1 check_known("just after rst_n fell, fb stopped");

    // fb runs during reset
    repeat (3) begin
      pulse_fb();
      #1 check_known("during reset, after an fb edge");
    end

    // release, then in-band and out-of-band pins
    #7 rst_n = 1'b1;
    #1 check_known("just after release");
    for (int value = 0; value < 32; value++) begin
      n = 5'(value);
      repeat (4) begin
        pulse_fb();
        #1 check_known("after an fb edge");
      end
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
