// nctl in ngspice's d_cosim: one input and one output vector, so the port order is fixed.
`timescale 1ns / 1ps

module nctl_cosim (
    input  logic [6:0] pins,  // fb rst_n n4 n3 n2 n1 n0
    output logic [4:0] outs   // p3 p2 p1 p0 n_err
);

  nctl core (
      .fb(pins[6]),
      .rst_n(pins[5]),
      .n(pins[4:0]),
      .p(outs[4:1]),
      .n_err(outs[0])
  );

endmodule
