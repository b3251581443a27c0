// -----------------------------------------------------------------------------
// read_access_tb.sv  Controller and model through a cycle sequence
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// stimulus.hex holds one word a cycle: rst_n, ce, we, address, data. Cycle k
// starts with the rising edge at (k + 1) periods, and its inputs change a
// quarter period before it, as in the transistor benches.
module read_access_tb;

  real    period = 10.0;
  integer cycles = 0;
  logic   mode   = 1'b0;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce    = 1'b0;
  logic       we    = 1'b0;
  logic [4:0] addr  = '0;
  logic [7:0] din   = '0;

  logic       pre_off, wl_on, sense_on, write_on, launch, col;
  logic [3:0] row;
  logic [7:0] data, dout;
  logic [15:0] stimulus [0:255];

  control controller (
    .clk, .rst_n, .ce, .we, .addr, .din,
    .pre_off, .wl_on, .sense_on, .write_on, .launch, .row, .col, .data
  );

  bilevel_store_model macro (
    .pre_off, .wl_on, .sense_on, .write_on, .launch, .row, .col, .data, .mode, .dout
  );

  // ===========================================================================
  // Sequence
  // ===========================================================================

  initial begin
    if (!$value$plusargs("PERIOD_NS=%f", period)) $fatal(1, "no +PERIOD_NS");
    if (!$value$plusargs("CYCLES=%d", cycles)) $fatal(1, "no +CYCLES");
    if (!$value$plusargs("MODE=%b", mode)) $fatal(1, "no +MODE");
    if (cycles < 1 || cycles > 256) $fatal(1, "%0d cycles", cycles);
    $readmemh("stimulus.hex", stimulus, 0, cycles - 1);

    #(0.75 * period);
    for (int index = 0; index < cycles; index++) begin
      {rst_n, ce, we} = stimulus[index][15:13];
      addr            = stimulus[index][12:8];
      din             = stimulus[index][7:0];
      #(0.25 * period);
      clk = 1'b1;
      $display("edge %.4f", $realtime);
      #(0.5 * period);
      clk = 1'b0;
      #(0.25 * period);
    end
    #(0.5 * period);
    $display("done");
    $finish;
  end

  // ===========================================================================
  // Events
  // ===========================================================================

  always @(dout) $display("dout %.4f %h", $realtime, dout);
  always @(macro.wl_en) $display("wl_en %.4f %b", $realtime, macro.wl_en);
  always @(posedge macro.sae) $display("sense %.4f %.6f", $realtime, macro.sense_split($realtime));

endmodule
