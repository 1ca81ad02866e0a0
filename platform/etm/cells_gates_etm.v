// ----------------------------------------------------------------------------
// cells_gates_etm.v: Yosys map of the gates left beside the adders
// ----------------------------------------------------------------------------

// ABC cannot map onto this library at all: it decomposes every netlist into
// AND gates, and there is no AND cell, so even a lone inverter makes it stop
// with "ABC failed with status B". The inverters and XORs that the adder
// maps leave are mapped here instead, and ABC finds nothing to map. Any
// other gate still reaches ABC, which then fails the synthesis.

(* techmap_celltype = "$_NOT_" *)
module _50_etm_not (A, Y);
  input  A;
  output Y;
  etm_inv_1 gate (.A(A), .Y(Y));
endmodule

(* techmap_celltype = "$_XOR_" *)
module _50_etm_xor (A, B, Y);
  input  A, B;
  output Y;
  etm_xor2_1 gate (.A(A), .B(B), .X(Y));
endmodule

(* techmap_celltype = "$_XNOR_" *)
module _50_etm_xnor (A, B, Y);
  input  A, B;
  output Y;
  wire   difference;
  etm_xor2_1 gate (.A(A), .B(B), .X(difference));
  etm_inv_1  invert (.A(difference), .Y(Y));
endmodule

(* techmap_celltype = "$_BUF_" *)
module _50_etm_buf (A, Y);
  input  A;
  output Y;
  assign Y = A;
endmodule
