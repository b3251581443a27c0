// -----------------------------------------------------------------------------
// bad_pin.v  Gate netlist naming a pin the cell lacks
// -----------------------------------------------------------------------------

module bad_pin(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(a),
    .C(b),
    .Y(y)
  );
endmodule
