// ----------------------------------------------------------------------------
// chain.v: eight etm_inv_1 in a chain, the pin-access run's netlist
// ----------------------------------------------------------------------------

module chain (
    in,
    out
);
    input  in;
    output out;

    wire n1, n2, n3, n4, n5, n6, n7;

    etm_inv_1 u1 (.A(in), .Y(n1));
    etm_inv_1 u2 (.A(n1), .Y(n2));
    etm_inv_1 u3 (.A(n2), .Y(n3));
    etm_inv_1 u4 (.A(n3), .Y(n4));
    etm_inv_1 u5 (.A(n4), .Y(n5));
    etm_inv_1 u6 (.A(n5), .Y(n6));
    etm_inv_1 u7 (.A(n6), .Y(n7));
    etm_inv_1 u8 (.A(n7), .Y(out));
endmodule
