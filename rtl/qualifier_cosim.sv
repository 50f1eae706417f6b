// Port packing for ngspice d_cosim: one input and one output vector

`timescale 1ns / 1ps

module qualifier_cosim (
    input  logic [2:0] inputs,
    output logic [1:0] outputs
);

  qualifier core (
      .ckdiv (inputs[2]),
      .en    (inputs[1]),
      .det   (inputs[0]),
      .clk_en(outputs[1]),
      .ready (outputs[0])
  );

endmodule
