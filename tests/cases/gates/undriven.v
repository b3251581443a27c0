// -----------------------------------------------------------------------------
// undriven.v  Gate netlist with an output port nothing drives
// -----------------------------------------------------------------------------

module undriven(a, y, z);
  input a;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 u_inv (
    .A(a),
    .Y(y)
  );
endmodule
