// ------------------------------------------------------------------------------
// snepa_dec_cosim.sv  -  snepa_dec with vector ports for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim fills each vector from its most significant bit, so the first node
// listed on the instance is inputs[12] and outputs[5].
module snepa_dec_cosim (
  input  logic [12:0] inputs,
  output logic [5:0]  outputs
);

  snepa_dec dec (
    .clock      (inputs[12]),
    .power_down (inputs[11]),
    .d1_high    (inputs[10]),
    .d1_low     (inputs[9]),
    .d2_high    (inputs[8]),
    .d2_low     (inputs[7]),
    .d3_high    (inputs[6]),
    .d3_low     (inputs[5]),
    .d4_high    (inputs[4]),
    .d4_low     (inputs[3]),
    .flash      (inputs[2:0]),
    .code       (outputs)
  );

endmodule
