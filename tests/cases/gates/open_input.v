// -----------------------------------------------------------------------------
// open_input.v  Gate netlist with an input pin left open
// -----------------------------------------------------------------------------

module open_input(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(a),
    .Y(y)
  );
endmodule
