// Two-bit adder with carry, a majority vote and a parity tree, mapped onto the written cells.
module design (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       carry_in,
    input  wire [3:0] votes,
    output wire [1:0] sum,
    output wire       carry_out,
    output wire       majority,
    output wire       parity
);

  assign {carry_out, sum} = a + b + carry_in;
  assign majority = (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]) | (votes[3] & votes[0]);
  assign parity = ^{a, b, votes};

endmodule
