// -----------------------------------------------------------------------------
// unknown_cell.v  Gate netlist with a cell the kit lacks
// -----------------------------------------------------------------------------

module unknown_cell(a, y);
  input a;
  output y;
  nokit_inv_1 u_inv (
    .A(a),
    .Y(y)
  );
endmodule
