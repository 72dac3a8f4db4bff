// ------------------------------------------------------------------------------
// snepa_dec.sv  -  Snepa overlap-add error correction
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module snepa_dec (
  input  logic       clock,
  input  logic       power_down,
  input  logic       d1_high, d1_low,
  input  logic       d2_high, d2_low,
  input  logic       d3_high, d3_low,
  input  logic       d4_high, d4_low,
  input  logic [2:0] flash,
  output logic [5:0] code
);

  // Reset synchronizer
  // PD asserts reset at once and its release waits two falling clock edges,
  // so no register leaves reset on a clock edge that races the release.
  logic [1:0] release_sync;
  logic       reset;

  always_ff @(negedge clock or posedge power_down)
    if (power_down) release_sync <= 2'b00;
    else            release_sync <= {release_sync[0], 1'b1};

  assign reset = ~release_sync[1];

  // Decision capture
  // Sampled on the falling edge, mid-way between strobes, because the
  // comparator latches change up to 2 ns after the rising edge.
  logic [1:0] d1, d2, d3, d4, f;

  always_ff @(negedge clock or posedge reset)
    if (reset) begin
      d1 <= '0; d2 <= '0; d3 <= '0; d4 <= '0; f <= '0;
    end else begin
      d1 <= d1_high + d1_low;
      d2 <= d2_high + d2_low;
      d3 <= d3_high + d3_low;
      d4 <= d4_high + d4_low;
      f  <= flash[2] + flash[1] + flash[0];
    end

  // Alignment
  logic [3:0][1:0] d1_delay;
  logic [2:0][1:0] d2_delay;
  logic [1:0][1:0] d3_delay;
  logic      [1:0] d4_delay;

  always_ff @(negedge clock or posedge reset)
    if (reset) begin
      d1_delay <= '0;
      d2_delay <= '0;
      d3_delay <= '0;
      d4_delay <= '0;
    end else begin
      d1_delay <= {d1_delay[2:0], d1};
      d2_delay <= {d2_delay[1:0], d2};
      d3_delay <= {d3_delay[0], d3};
      d4_delay <= d4;
    end

  // Overlap-add
  logic [6:0] sum;

  assign sum = {d1_delay[3], 4'b0} + {d2_delay[2], 3'b0} + {d3_delay[1], 2'b0}
             + {d4_delay, 1'b0} + f;

  // Release counter
  // The pipeline still holds charge frozen when PD rose, and the stage-1
  // decision of the first sample after release falls in the synchronizer's
  // second clock, so the first code built only from new samples is
  // registered on the eighth falling edge after the release. The boosted
  // switch rail comes up only after the bias, about 0.12 us after the
  // release at ss, so the samples of the first periods are still taken with
  // rail-level gates. The code is held at zero for twelve falling edges,
  // which covers both. A thermometer count is used so that a DEC started
  // without a PD pulse still leaves the unknown state in simulation.
  localparam int ReleaseClocks = 12;
  localparam int CountLength   = ReleaseClocks - 3;

  logic [CountLength-1:0] release_count;
  logic                   released;

  assign released = release_count[CountLength-1];

  always_ff @(negedge clock or posedge reset)
    if (reset) release_count <= '0;
    else       release_count <= {release_count[CountLength-2:0], 1'b1};

  // Output register
  always_ff @(negedge clock or posedge reset)
    if (reset)         code <= '0;
    else if (released) code <= sum[5:0];
    else               code <= '0;

endmodule
