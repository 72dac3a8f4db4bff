// ------------------------------------------------------------------------------
// dec_release_tb.sv  -  DEC reset and release counter check
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module dec_release_tb;

  localparam real Period        = 16.667;
  localparam int  ReleaseClocks = 12;
  localparam int  Samples       = 64;

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       power_down = 1'b0;
  logic       enable = 1'b0;
  logic       dclk;
  logic [3:0] high, low;
  logic [2:0] flash;
  logic [5:0] code;

  // DCLK as clockgen makes it: CLK gated by an enable that follows PD on a
  // CLK falling edge, so the DEC clock starts with a whole high phase.
  always #(Period / 2) clk = ~clk;

  always @(negedge clk) enable <= ~power_down;

  assign dclk = clk & enable;

  snepa_dec dut (
    .clock      (dclk),
    .power_down (power_down),
    .d1_high    (high[0]), .d1_low (low[0]),
    .d2_high    (high[1]), .d2_low (low[1]),
    .d3_high    (high[2]), .d3_low (low[2]),
    .d4_high    (high[3]), .d4_low (low[3]),
    .flash      (flash),
    .code       (code)
  );

  // ----------------------------------------------------------------------------
  // Pipeline model
  // ----------------------------------------------------------------------------

  // Sample k is taken on DEC clock rise k after a release, stage j decides it
  // on rise k + j - 1 and the flash on rise k + 4. Samples 0 and 1 stand for
  // charge frozen when PD rose, so they carry decisions as random as the rest.
  integer      seed = 5;
  int          stage_decision [Samples][4];
  int          flash_level [Samples];
  int          rise;

  function automatic int expected (int k);
    return 16 * stage_decision[k][0] + 8 * stage_decision[k][1] + 4 * stage_decision[k][2]
         + 2 * stage_decision[k][3] + flash_level[k];
  endfunction

  task automatic new_samples ();
    for (int k = 0; k < Samples; k++) begin
      for (int j = 0; j < 4; j++) stage_decision[k][j] = $unsigned($random(seed)) % 3;
      flash_level[k] = $unsigned($random(seed)) % 4;
      // never zero, so a sample leaking through shows
      if (expected(k) == 0) flash_level[k] = 1;
    end
  endtask

  // comparator outputs change 0.5 ns after the strobe
  int sample, decision;

  always @(posedge dclk) begin
    rise <= rise + 1;
    #0.5;
    for (int j = 0; j < 4; j++) begin
      sample   = rise - j;
      decision = (sample >= 0) ? stage_decision[sample][j] : 2;
      high[j]  = (decision == 2);
      low[j]   = (decision >= 1);
    end
    sample   = rise - 4;
    decision = (sample >= 0) ? flash_level[sample] : 3;
    flash    = (decision == 3) ? 3'b111 : (decision == 2) ? 3'b011
             : (decision == 1) ? 3'b001 : 3'b000;
  end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  int errors   = 0;
  int checked  = 0;
  int fall     = 0;
  bit watching = 1'b0;
  bit checking = 1'b0;

  // never unknown once PD has been asserted
  always @(code)
    if (watching && $isunknown(code)) begin
      $display("error: code unknown at %0t", $time);
      errors++;
    end

  int want;

  always @(negedge dclk) begin
    fall++;
    #1;
    if (checking && !power_down) begin
      want = (fall < ReleaseClocks) ? 0 : expected(fall - 5);
      checked++;
      if (code !== 6'(want)) begin
        $display("error: DEC clock %0d after release, code %0d, expected %0d",
                 fall, code, want);
        errors++;
      end
    end
  end

  task automatic release_and_run (input real offset, input int clocks);
    new_samples();
    rise = 0;
    fall = 0;
    @(posedge clk);
    #(offset);
    power_down = 1'b0;
    checking   = 1'b1;
    repeat (clocks) @(negedge dclk);
    #3;
    power_down = 1'b1;
    checking   = 1'b0;
    #1;
    if (code !== 6'd0) begin
      $display("error: code %0d with PD high", code);
      errors++;
    end
    #(4 * Period);
  endtask

  initial begin
    high  = 4'b1111;
    low   = 4'b0101;
    flash = 3'b011;

    // start without a PD pulse, as the converter benches that hold PD low do
    new_samples();
    repeat (ReleaseClocks + 6) @(negedge dclk);
    #1;
    if (code !== 6'(expected(fall - 5))) begin
      $display("error: code %b without a PD pulse, expected %0d", code, expected(fall - 5));
      errors++;
    end

    // reset
    power_down = 1'b1;
    #0.1;
    watching = 1'b1;
    if (code !== 6'd0) begin
      $display("error: code %b just after PD rose", code);
      errors++;
    end
    #(3 * Period);

    // releases with CLK high, just before a CLK fall, and with CLK low
    release_and_run(0.3 * Period, 40);
    release_and_run(0.45 * Period, 30);
    release_and_run(0.8 * Period, 30);

    if (checked < 90) begin
      $display("error: only %0d codes checked", checked);
      errors++;
    end
    if (errors != 0) $fatal(1, "FAIL: %0d errors", errors);
    $display("PASS: %0d codes checked", checked);
    $finish;
  end

endmodule
