// ----------------------------------------------------------------------------
// csd_mult.v: fixed CSD multiply by 9245 / 2^15
// ----------------------------------------------------------------------------

// x is two's complement and p = x * 9245 exactly, so the binary point of the
// coefficient (2^-2 + 2^-5 + 2^-10 - 2^-13 + 2^-15) lies 15 bits up in p.
// Ports are declared unsigned because OpenSTA's Verilog reader refuses
// signed port declarations.
//
// The terms are added from the 2^-15 end. Each step adds x only to the bits
// above its shift and passes the bits below straight through, so no adder
// bit has a constant input and every one maps onto a library adder.

`default_nettype none

module csd_mult (
    input  wire [7:0]  x,
    output wire [21:0] p
);

    wire signed [7:0] term = x;

    // ---- x - (x << 2) ------------------------------------------------------

    wire signed [8:0]  upper_13 = (term >>> 2) - term;
    wire signed [10:0] sum_13   = {upper_13, term[1:0]};

    // ---- + (x << 5) --------------------------------------------------------

    wire signed [8:0]  upper_10 = (sum_13 >>> 5) + term;
    wire signed [13:0] sum_10   = {upper_10, sum_13[4:0]};

    // ---- + (x << 10) -------------------------------------------------------

    wire signed [8:0]  upper_5 = (sum_10 >>> 10) + term;
    wire signed [18:0] sum_5   = {upper_5, sum_10[9:0]};

    // ---- + (x << 13) -------------------------------------------------------

    wire signed [8:0]  upper_2 = (sum_5 >>> 13) + term;

    assign p = {upper_2, sum_5[12:0]};

endmodule

`default_nettype wire
