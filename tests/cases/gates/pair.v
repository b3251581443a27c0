// -----------------------------------------------------------------------------
// pair.v  Small gate netlist with a known SPICE result
// -----------------------------------------------------------------------------

module pair(clk, en, d, q, gclk, tie);
  input clk;
  input en;
  input [1:0] d;
  output [1:0] q;
  output gclk;
  output tie;
  wire n1;
  wire high;
  wire \inner.q ;

  // pins in Verilog order, not the kit's SPICE order
  sky130_fd_sc_hd__nand2_1 u_nand (
    .Y(n1),
    .B(d[1]),
    .A(high)
  );
  sky130_fd_sc_hd__dfxtp_1 u_flop (
    .Q(\inner.q ),
    .D(n1),
    .CLK(clk)
  );
  sky130_fd_sc_hd__dlclkp_1 u_gate (
    .GCLK(gclk),
    .GATE(en),
    .CLK(clk)
  );
  sky130_fd_sc_hd__buf_1 u_buf (
    .X(q[0]),
    .A(d[0])
  );

  // LO left open
  sky130_fd_sc_hd__conb_1 u_tie (
    .HI(tie)
  );

  assign q[1] = \inner.q ;
  assign high = 1'b1;
endmodule
