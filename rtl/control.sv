// -----------------------------------------------------------------------------
// control.sv  Input registers and access clock gate
// -----------------------------------------------------------------------------

module control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ce,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  output logic       access,
  output logic [3:0] row,
  output logic       col,
  output logic [7:0] data,
  output logic       write
);

  // Address, data and write registers
  // The clear is synchronous. An asynchronous clear would move the row
  // address to 0 while an open wordline is still enabled, and the bitline
  // charge of the row being read would overwrite words 0 and 1.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      row   <= '0;
      col   <= 1'b0;
      data  <= '0;
      write <= 1'b0;
    end else begin
      row   <= addr[4:1];
      col   <= addr[0];
      data  <= din;
      write <= we;
    end
  end

  // Access clock gate
  // GATE takes the ce pin directly, so the gate's latch samples it on the
  // same edge as the registers. A registered ce would move every access one
  // cycle late.
  logic enable;
  assign enable = ce & rst_n;

  sky130_fd_sc_hd__dlclkp_1 access_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (access)
  );

endmodule
