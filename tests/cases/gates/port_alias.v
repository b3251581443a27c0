// -----------------------------------------------------------------------------
// port_alias.v  Gate netlist joining two ports by an assign
// -----------------------------------------------------------------------------

module port_alias(a, y, z);
  input a;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 u_inv (
    .A(a),
    .Y(y)
  );
  assign z = a;
endmodule
