// nctl in ngspice's d_cosim: one input and one output vector, so the port order is fixed
// (d_cosim maps its ports left to right, most significant bit first).
// p3 and p2 leave inverted, and their dac bridges in cells/hogback.spice map logic 0 to vddd: a
// bridge's output is low until the logic's first event, so the divider sees the reset value
// p = 1100 (N = 28) from the operating point on instead of p = 0000.
`timescale 1ns / 1ps

module nctl_cosim (
    input  logic [6:0] pins,  // fb rst_n n4 n3 n2 n1 n0
    output logic [5:0] outs   // p3_n p2_n p1 p0 n_err live
);

  logic [3:0] p;

  nctl core (
      .fb(pins[6]),
      .rst_n(pins[5]),
      .n(pins[4:0]),
      .p(p),
      .n_err(outs[1])
  );

  assign outs[5:2] = {~p[3], ~p[2], p[1], p[0]};
  // rst_n as the logic sees it: high only once Icarus runs. With p at the reset value from the
  // start, a deck at N = 28 can't tell a running controller from a dead one by p alone.
  assign outs[0] = pins[5];

endmodule
