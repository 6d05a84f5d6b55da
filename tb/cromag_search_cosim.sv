`timescale 1ns / 1ps

// cromag_search for ngspice d_cosim: one input and one output vector, MSB first
module cromag_search_cosim (
    input  logic [ 3:0] inputs,
    output logic [14:0] outputs
);

  cromag_search search (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .start(inputs[1]),
      .cmp(inputs[0]),
      .code_p(outputs[14:8]),
      .code_n(outputs[7:1]),
      .done(outputs[0])
  );

endmodule
