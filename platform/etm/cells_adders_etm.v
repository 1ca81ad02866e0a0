// ----------------------------------------------------------------------------
// cells_adders_etm.v: Yosys maps of adders onto etm_ cells
// ----------------------------------------------------------------------------

// The library has no AND, OR or NAND cell, so every carry must come out of
// an etm_fa_1 or etm_ha_1. These maps run inside synth's own techmap, ahead
// of the generic gate maps (the _50_ prefix wins over Yosys's _90_), so an
// adder never falls apart into gates that ABC could not map.

// ---- $alu as a ripple of $fa -------------------------------------------------

// Each bit becomes its own $fa, except that the top sum is two XORs with
// the carry last. The top carry-out is rarely read, and opt_clean then drops
// the adder beside them; an $alu whose top carry is read keeps both.
// Inputs and carries that are known constants
// are passed as literals, because techmap reads constants only at a cell's
// own inputs: a carry that a mapped neighbour fixes would otherwise reach
// an etm_ha_1 as a tie.
(* techmap_celltype = "$alu" *)
module _50_etm_alu (A, B, CI, BI, X, Y, CO);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH  = 1;
  parameter B_WIDTH  = 1;
  parameter Y_WIDTH  = 1;

  parameter _TECHMAP_CONSTMSK_A_  = 0;
  parameter _TECHMAP_CONSTVAL_A_  = 0;
  parameter _TECHMAP_CONSTMSK_B_  = 0;
  parameter _TECHMAP_CONSTVAL_B_  = 0;
  parameter _TECHMAP_CONSTMSK_CI_ = 0;
  parameter _TECHMAP_CONSTVAL_CI_ = 0;
  parameter _TECHMAP_CONSTMSK_BI_ = 0;
  parameter _TECHMAP_CONSTVAL_BI_ = 0;

  (* force_downto *)
  input  [A_WIDTH-1:0] A;
  (* force_downto *)
  input  [B_WIDTH-1:0] B;
  input                CI, BI;
  (* force_downto *)
  output [Y_WIDTH-1:0] X, Y, CO;

  // constant state of one operand bit after extension: {known, value}
  function [1:0] operand_a;
    input integer position;
    integer top;
    begin
      top = position < A_WIDTH ? position : A_WIDTH - 1;
      if (position < A_WIDTH || A_SIGNED)
        operand_a = {_TECHMAP_CONSTMSK_A_[top] == 1'b1, _TECHMAP_CONSTVAL_A_[top] == 1'b1};
      else
        operand_a = 2'b10;
    end
  endfunction

  function [1:0] operand_b;
    input integer position;
    integer top;
    reg [1:0] state;
    begin
      top = position < B_WIDTH ? position : B_WIDTH - 1;
      if (position < B_WIDTH || B_SIGNED)
        state = {_TECHMAP_CONSTMSK_B_[top] == 1'b1, _TECHMAP_CONSTVAL_B_[top] == 1'b1};
      else
        state = 2'b10;
      if (_TECHMAP_CONSTMSK_BI_ !== 1)
        operand_b = 2'b00;
      else
        operand_b = {state[1], state[0] ^ (_TECHMAP_CONSTVAL_BI_ == 1)};
    end
  endfunction

  // constant state of the carry into one bit
  function [1:0] carry_state;
    input integer position;
    integer step;
    reg [1:0] carry, a_bit, b_bit;
    begin
      carry = {_TECHMAP_CONSTMSK_CI_ == 1, _TECHMAP_CONSTVAL_CI_ == 1};
      for (step = 0; step < position; step = step + 1) begin
        a_bit = operand_a(step);
        b_bit = operand_b(step);
        if (a_bit[1] && b_bit[1] && a_bit[0] == b_bit[0])
          carry = a_bit;
        else if (a_bit[1] && carry[1] && a_bit[0] == carry[0])
          carry = a_bit;
        else if (b_bit[1] && carry[1] && b_bit[0] == carry[0])
          carry = b_bit;
        else
          carry = 2'b00;
      end
      carry_state = carry;
    end
  endfunction

  (* force_downto *)
  wire [Y_WIDTH-1:0] a_wide, b_wide, b_used;
  (* force_downto *)
  wire [Y_WIDTH:0]   carry;

  \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) a_extend (.A(A), .Y(a_wide));
  \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) b_extend (.A(B), .Y(b_wide));

  assign b_used   = b_wide ^ {Y_WIDTH{BI}};
  assign carry[0] = CI;

  genvar i;
  generate for (i = 0; i < Y_WIDTH; i = i + 1) begin : bit
    localparam [1:0] A_STATE = operand_a(i);
    localparam [1:0] B_STATE = operand_b(i);
    localparam [1:0] C_STATE = carry_state(i);

    wire a_bit = A_STATE[1] ? A_STATE[0] : a_wide[i];
    wire b_bit = B_STATE[1] ? B_STATE[0] : b_used[i];
    wire c_bit = C_STATE[1] ? C_STATE[0] : carry[i];

    if (i < Y_WIDTH - 1) begin : inner
      \$fa #(.WIDTH(1)) adder (.A(a_bit), .B(b_bit), .C(c_bit), .X(carry[i+1]), .Y(Y[i]));
    end else begin : top
      wire unused_sum;
      \$fa #(.WIDTH(1)) adder (.A(a_bit), .B(b_bit), .C(c_bit), .X(carry[i+1]), .Y(unused_sum));
      assign Y[i] = (a_bit ^ b_bit) ^ c_bit;
    end
  end endgenerate

  assign CO = carry[Y_WIDTH:1];
  assign X  = a_wide ^ b_used;
endmodule

// ---- $fa onto etm_fa_1 and etm_ha_1 ------------------------------------------

// A constant input turns the full adder into a half adder. With a 1 the
// half adder takes inverted inputs and its outputs are inverted
// (a + b + 1 gives SUM = !(a ^ b) and COUT = a | b).
(* techmap_celltype = "$fa" *)
module _50_etm_fa (A, B, C, X, Y);
  parameter WIDTH = 1;

  (* force_downto *)
  input  [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  parameter _TECHMAP_CONSTMSK_A_ = 0;
  parameter _TECHMAP_CONSTMSK_B_ = 0;
  parameter _TECHMAP_CONSTMSK_C_ = 0;
  parameter _TECHMAP_CONSTVAL_A_ = 0;
  parameter _TECHMAP_CONSTVAL_B_ = 0;
  parameter _TECHMAP_CONSTVAL_C_ = 0;

  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
    localparam FIXED_A = _TECHMAP_CONSTMSK_A_[i];
    localparam FIXED_B = _TECHMAP_CONSTMSK_B_[i];
    localparam FIXED_C = _TECHMAP_CONSTMSK_C_[i];
    localparam FIXED   = FIXED_A + FIXED_B + FIXED_C;
    localparam ONES    = (FIXED_A && _TECHMAP_CONSTVAL_A_[i]) + (FIXED_B && _TECHMAP_CONSTVAL_B_[i])
                       + (FIXED_C && _TECHMAP_CONSTVAL_C_[i]);

    // the live inputs, first and second
    wire first  = !FIXED_A ? A[i] : !FIXED_B ? B[i] : C[i];
    wire second = (!FIXED_A && !FIXED_B) ? B[i] : C[i];

    if (FIXED == 0) begin : full
      etm_fa_1 adder (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
    end else if (FIXED == 1 && ONES == 0) begin : half
      etm_ha_1 adder (.A(first), .B(second), .COUT(X[i]), .SUM(Y[i]));
    end else if (FIXED == 1) begin : half_plus_one
      wire carry_n, sum_n;
      etm_ha_1 adder (.A(~first), .B(~second), .COUT(carry_n), .SUM(sum_n));
      assign X[i] = ~carry_n;
      assign Y[i] = ~sum_n;
    end else if (FIXED == 2) begin : one_live
      assign X[i] = ONES == 0 ? 1'b0 : ONES == 1 ? first : 1'b1;
      assign Y[i] = ONES == 1 ? ~first : first;
    end else begin : none_live
      assign X[i] = ONES >= 2;
      assign Y[i] = ONES % 2;
    end
  end endgenerate
endmodule
